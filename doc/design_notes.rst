Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix.

Coefficients and counts
-----------------------

Swings above the scaling limit after rounding
    The first count search scaled integrator 1 to exactly 0.5 V and then rounded Ca1, Cb1 and Cb2 to whole units.
    The rounded loops swung to 0.55 to 0.72 V, because a b1 of one or two units moves the poles by several
    percent. The search now aims at 0.42 V and rejects any (Ci1, Ci2) whose rounded loops exceed 0.5 V in the
    ideal model.

Equal counts made the thermometer segments non-unique
    Forcing distinct counts for the thermometer arrays pushed Cb1 from 2 to 3 units at pi/4 and raised the swing
    to 0.6 V. Equal counts are now allowed and leave an empty segment, which keeps its switches so that every
    array has the same form.

Bottom-plate parasitic of a whole array counted once
    The arrays carried one estimated bottom-plate capacitor of 4% of a single unit, whatever their size. It is
    now 4% of the array (78 fF on the 39-unit B array), which loads the amplifier outputs as a drawn array will.

Bias
----

PMOS mirror without headroom at 1.71 V
    The first mirror (two 4/2 devices) needed 1.27 V of source-gate voltage at 10 uA. It is now two 8/1 devices,
    which need 1.2 V at ss and -20 C.

Beta multiplier resting at zero current
    Without start-up, the zero-current state is stable from both supply ramps at every corner. A sense and inject
    branch pulls the core out of it, and the startup bench judges the current against an absolute window so a
    dead bias reads 0.

Amplifier
---------

Gain of 44 dB at the first bias point
    The vcn diode left the folding nodes at 0.1 V, so the sinks were in triode. MNC was resized to put the folding
    nodes at 0.3 V.

Gain short of 66 dB with low-Vt output branches
    Low-Vt PMOS at 0.2 V of drain-source voltage has about a third of the output resistance of the regular device.
    The top sources and cascodes are regular-Vt, biased from their own diode, and the input pair got its own
    cascode so its output resistance no longer loads the folding node.

Hold-state phase margin under 60 degrees at ff_hot
    In its own integrator the summing nodes carry only about 8 fF of wire and switch junctions in the holding
    phase, so the feedback factor is near 0.85 and integrator 2 crossed over near 200 MHz with 57.7 degrees. The
    pair-drain pole (input cascode gate area) and the folding pole (NMOS cascode gate) each cost about 8 degrees
    there. The input cascodes went to 56/0.35 and the NMOS cascodes to L 0.7, and wider PMOS cascodes won back the
    gain and swing. A 150 fF output capacitor also gave the margin but left too little settling at ss_cold.

Gain of 62.8 dB at the edge of the swing at ss_cold
    With the outputs at 1.35 and 0.45 V at ss, -20 C and 1.71 V, integrator 1's amplifier had 62.8 dB of gain
    against the 66 dB budget (make dev of the amplifier testbench). The 150/1.5 PMOS cascode needed 0.14 V of
    saturation voltage and had only 0.19 V at 1.35 V out, where its output conductance rose 24 times, and the NMOS
    cascode had 0.18 V at 0.45 V out. The PMOS cascodes are now 400/1.5 (0.09 V of saturation voltage), MPC is
    2.5/1, which raises vcp by 60 mV, and MNC is 3/1, which lowers the folding nodes from 0.27 to 0.24 V. The
    amplifier testbench of 1a0e656 (make dev, schematic) then gives these gains for integrator 1's amplifier:

    ======== ============ ================== ==================
    Corner   At 0.9 V out At 1.35 and 0.45 V Before the change
    ======== ============ ================== ==================
    tt       71.3 dB      64.4 dB            62.3 dB
    ss_cold  73.0 dB      66.4 dB            62.8 dB
    ff_hot   68.7 dB      60.3 dB            58.0 dB
    ======== ============ ================== ==================

    The figures before the change at tt and ff_hot are from a scratch copy of the testbench's open-loop case on
    bba5c3e. The swing case at tt and ff_hot stays under 66 dB, because the output resistance at 1.8 V and 85 C
    is lower with the same headroom. With this amplifier and the reset of the next section, the phase margin is
    68.0, 69.9 and 66.2 degrees at tt, ss_cold and ff_hot, and the bias starts at all three corners (signoff sim
    of the ota and startup benches on 78236b2, schematic). Settling at ss_cold reads 0.021% for integrator 1 and
    0.044% for integrator 2 (the same make dev run).

Comparator and clock generator
------------------------------

Comparator decisions that depended on the last one
    With the NAND latch straight on the StrongARM outputs, the latch state changed the load on the two nodes and
    1 mV was decided wrong after a decision of the other sign. Two inverters on each output give both nodes the
    same load in every state.

Control levels changing within a phase
    open, kick and cross came straight from registers on the rising clock edge, so they changed while p2d was
    still high and would have cut dk and dkz short. They are held in latches that are transparent only in the
    gap before phase 1 (see below for how wide that window must be).

Window latches that lost their state in the whole circuit
    With chgtol fixed (see Simulation time), the ringdown of sel 0 was still no clean ring: integrator 1 jumped
    by about 0.14 V every 25 to 30 cycles. A 56-cycle scratch ringdown at tt (schematic; the trim-condition deck of
    commit 1972d58, cut short) with the latch outputs saved showed open_held
    falling to 0 in one 0.76 ns step, 5 ns after a clock edge, while open itself stayed at 1.8 V, and the kick
    latch firing dk with kick low; both DACs then ran once. Each latch closed by swapping two transmission gates,
    so for a moment its input node floated, and the solver settled it on the wrong side. The feedback gates are now
    weak keeper inverters that are always on, driven from the held node's inverse, which the input gate overrides
    while the window is open, so no node floats. With a 0.42/1 keeper the 56-cycle ringdown rang cleanly with one
    kick, but the clock generator bench at ss_cold showed the keeper as strong as the input gate: neither open nor
    kick got through. At 0.42/8 the bench passed at ss_cold, but in the CI run of 882c54e (schematic) five of nine
    ringdown transients lost a kick after a sel change. Rerunning one of them with its latch nodes saved showed
    how little margin the latch had: the window is open for about 1 ns, the 0.42 µm input gate brought kick_in
    only to 1.61 V in that time, the window's closing edge coupled it down to 0.98 V, right at the inverter's
    threshold, and the weak keeper took 5 ns to pull it back. Whether a kick survived then hung on the steps the
    solver took. The input gates are now 1.68/0.15, which write the node to the rail within the window, and the
    keepers 0.42/2, a tenth of the input gate, which restore it quickly.

Logic
-----

Reserved word as a port name
    A port named cross is a keyword of SystemVerilog (coverage), so read_slang refused the file. The port is
    dac_cross.

Simulation time
---------------

Whole-modulator transient far over its budget
    The first tone run took about 15 s of CPU a clock cycle. A 2 ns step limit forced 125 points a cycle, and the
    synthesised logic (757 kit transistors, two thirds of them in 18 flip-flops) cost half of every iteration.
    The decks now limit the step to 10 ns, relax the truncation-error factor (trtol 20) and use KLU, which
    brought the cost to about 3 s a cycle. The supply rejection deck keeps reltol 1e-5, because its tone is
    tens of microvolts.

Every transient ran twice
    In batch mode ngspice runs the deck's analysis again after a control section that ran it, so each whole-
    modulator deck cost twice its transient. Every control section now ends with quit.

Device bypass flipped a latch
    With ngspice's device bypass on, the latch that holds open inside the clock generator lost its state for two
    cycles in a ringdown, and both DACs and the input switch ran with the loop meant to be open. Without bypass
    the same deck holds open in every cycle. No deck uses bypass.

Registers in the kit cells took wrong states in the whole circuit (open)
    With chgtol at 1e-13, the ringdown missed its kick after a change of sel, and the trim condition's record of
    sel 0 was no clean ring in CI. An 88-cycle ringdown deck around the sel change (scratch runs on the
    schematic, tt, trtol 20, 10 ns step limit) gave the wrong sequence at chgtol 1e-13, 1e-14 (Gear) and 1e-15
    and the right one at 1e-16, so the decks moved to 1e-16. That was not the cause. Once the kick no longer raced
    its window (next entry), the whole-modulator ringdown at tt still kicked twice after the change to sel 3, at
    chgtol 1e-13 and at 1e-16 alike, and ff_hot kicked over and over (signoff sim of 2b7ca29 and af637eb,
    schematic), while the logic alone in ngspice, and its gate-level netlist in Icarus, ran the same stimulus
    right. A probe of the tt record with the sequencer's nodes saved showed the step at fault: at the rising edge
    before the extra kick, ngspice stepped 0.215 ns from the start of the 1 ns clock edge, with clk still at
    0.38 V, and in that one step the state registers settled in wrong states and the falling-edge kick register
    raced through to 1. The solver accepted it because trtol 20 lets a large error through. Buffering every
    line from the logic into the analog cells (30 kit buffers, so that no switch load hangs on a net the
    sequencer reads) did not change it. The decks are back at chgtol 1e-13, since 1e-16 cost 1.8 times the CPU
    time for the same wrong sequence. The same tt trim-condition deck at the default trtol (7) rang all four
    angles with one clean kick each, worst notch error 0.013% at code 16, in 1399 s of CPU against about 980 s
    at trtol 20 (scratch run of af637eb's deck, schematic). The ringdown decks are to move to the default trtol
    once the whole CI has room for the longer transients; until then the notch rows stay open and the bench
    refuses each wrong record.

Kick launched into its own capture window
    After the latch change above, a ringdown at tt (signoff sim of cfca15c in a clean clone, schematic) cleared
    integrator 1 after the change to sel 1 and then never kicked it, while the same deck with more nodes saved
    kicked it. The sequencer launched kick on the rising clock edge, and the clock generator took it in a window
    that opened on that same edge. The window ran from p2d_gone falling to phase1_early rising, which is the
    difference between one long-channel and one short inverter, about 1.2 ns at ss_cold (clock generator bench,
    make dev on 804b592, schematic). Whether the kick got in hung on the register's clock-to-output delay, on the corner and on the
    solver's steps. At ss (trim condition of signoff sim of 804b592, chgtol 1e-13) the window let open through
    only four cycles late and never let a kick through. The output registers of the logic (int_reset, kick,
    loop_open, dac_cross) now take the falling edge, so their levels settle half a cycle before the window, and
    the window spans the whole gap before phase 1 (clk high, p2d low, p1 low), 4.3 ns at tt, 5.3 ns at ss_cold
    and 3.8 ns at ff_hot (clock generator bench, make dev on 2b7ca29, schematic). The ringdown bench now also reads the clear,
    the held kick and the held open once a cycle and refuses a record unless each angle got one kick before its
    ring and no clear, kick or closed loop while it rang.

Whole-modulator tone run cost after the chgtol change
    chgtol 1e-16 took the closed-loop tone run from about 17 min to over 50 min of CPU (CI run of 882c54e,
    killed after 1 h 45 min), and CI did not finish within its two hours. The tone runs are back at 1e-13, where
    the only registers that switch are bs and its load, whose input settles half a cycle before the edge: tt
    sel 0 took 1583 s of CPU (0.48 dB) and tt sel 3 took 1460 s (0.24 dB), signoff sim of 804b592 and af637eb,
    schematic. The supply rejection deck runs at trtol 20, which moved a mismatch sample's output tone by 0.1 uV
    of 179 uV and cut its CPU time from 1413 s to 533 s (scratch runs of the sel 3 sample 1 deck of 804b592, schematic).

Whole CI close to its two hours
    CI-4afa9c2 took 6628 s of wall time on 8 cores (45068 s of CPU). signoff took the input-tone ringdown last,
    and it ran alone for about 15 minutes at the end. That bench now rings sel 0 alone, the angle whose notch the
    tone sits beside, at about half the CPU of the four-angle transient (454 s against 976 s, signoff sim of
    e3826e3 and af637eb, schematic).


Supply rejection
----------------

Supply rejection across mismatch under the limit
    With mismatch, the first integrator's rejection of 50 mV on vdd at pi/3 spread from 48.9 to 53.9 dB over four
    samples at tt (signoff sim of 2b2efaa, schematic), against 50 dB; the nominal deck is symmetric and reads 185
    dB. In CI-4afa9c2, after the clock generator lost two devices and the mismatch draws moved with them, the
    worst sample read 43.1 dB at pi/3 and two others ramped outside the bench's window. Splitting the supply of
    sample 1 into domains, each rippled alone and fitted against a run with no ripple (scratch runs of the signoff
    deck of 804b592, schematic), showed that integrator 1 is not the main path. Integrator 2, which the bench
    holds cleared, gave 34.9 uV of the 43.8 uV tone at x1: in reset its amplifier's offset drives a current into
    the 1.2 kOhm reset switch, so x2 sits at about -1 mV and moves with the supply, and integrator 1 takes it
    through B, which is largest at pi/3. The bias cell gave 12.5 uV, integrator 1's amplifier 5.5 uV and the
    clocks 1.5 uV. The same deck with no ripple at all still reads 49.1 dB, because ten clear cycles from the
    operating point leave vcm, vcmi and the output common mode settling when the record opens, and the fit's
    constant, ramp and square terms cannot absorb that.

    The attempts so far:

    ======= ============================================== ============================================ =========================
    Attempt Change                                         Result                                       Run
    ======= ============================================== ============================================ =========================
    1       integrator 2's reset switches four times wider sample 1 at pi/3 60.9 dB, sample 4 ramped to  scratch, not merged
            (270 Ohm)                                      0.333 V, outside the 0.3 V window
    2       the bench of the next entry with 10 clear      pi/3: 61.6 and 48.4 dB (samples 1 and 2);    signoff sim of 32a22c9,
            cycles, integrator 2's PMOS-led reset, the     pi/8: 58.9 and 57.6 dB; tt                   schematic, reltol 1e-5
            amplifier of the gain entry above
    3       20 clear cycles, reltol 1e-4                   24 of 24 runs, 0 under 50 dB; worst 52.9 dB  signoff sim of 64c49e2,
                                                                                                        schematic
    ======= ============================================== ============================================ =========================

    Attempt 3 met the limit in every run (psr_db):

    ======== ===== ==========================================
    Corner   Angle Samples 1 to 8 (dB)
    ======== ===== ==========================================
    tt       pi/8  73.6 86.4 93.2 75.6 68.9 68.3 66.0 69.3
    tt       pi/3  66.8 62.0 72.1 64.9 61.5 63.0 60.3 62.1
    ss_cold  pi/8  72.8 59.6
    ss_cold  pi/3  72.0 52.9
    ff_hot   pi/8  62.8 66.3
    ff_hot   pi/3  57.0 62.2
    ======== ===== ==========================================

    Sample 2 of attempt 2 was the bench's own floor, not the supply: with no ripple at all it read 44.6 uV of
    its 46.4 uV tone (see the entry on the clear length below).

Supply rejection bench without the comparator or the buffers
    The bench ran integrator 1 with ideal sources on the decision, enable, trim, clear, open, kick and cross lines
    at a quiet level while vdd carried the ripple. On chip those lines come from kit buffers on vdd, and each
    enabled switch couples its gate swing into a plate. The bench now has the comparator in place on cclk, with
    q, qb and valid driving the clock generator, and each of the 30 lines comes from its own
    sky130_fd_sc_hd__buf_2, run as transistors from the rippled vdd. The record holds whole ripple periods, the
    nearest number to 32 cycles at each angle (32, 36, 32 and 30 cycles), because 48 cycles, the common multiple,
    let a 3.7 mV offset ramp past the 0.3 V window.

Integrator 2's reset resistance following the supply
    The reset of integrator 2 was a 2/0.15 NMOS and 4/0.35 PMOS transmission gate at 0.9 V. The NMOS gate drive is
    vdd less 0.9 V, so 50 mV on vdd moved the pair's resistance between 5.0 and 2.7 kOhm at ss_cold and between
    1.5 and 1.0 kOhm at tt (scratch operating points of the switch pair alone, drawn as one finger), and x2, held
    at the amplifier's offset current times that resistance, moved with it. The gate is now a 1/0.15 NMOS and a
    32/0.35 PMOS, whose gate drive does not follow vdd: 0.70 to 0.71 kOhm at ss_cold and 0.41 to 0.40 kOhm at tt.
    With integrator 2 on a quiet supply, sample 2 at pi/3 then read 48.5 uV of tone against 46.4 uV with it on the
    rippled supply (scratch runs of 32a22c9's deck, reltol 1e-4, schematic), so integrator 2 is no longer a path.

Record opened before the common mode had settled
    With 10 clear cycles, sample 2 at pi/3 read 44.6 uV of tone with no ripple at all, 96% of its tone with
    ripple. The increment of x1 per cycle fell from 4.80 to 4.52 mV over the first ten cycles of the record, and
    the constant, ramp and square terms cannot absorb such a decay. With 20 clear cycles the same deck read
    1.3 uV with no ripple. Opening the record 6 cycles after the release instead left 5.7 uV, so the decay is
    the settling of the whole circuit from its operating point, not of integrator 1's release (scratch runs of
    32a22c9's deck, reltol 1e-4, schematic). The bench clears for 20 cycles.

Supply rejection deck cost
    The bench with the comparator and the buffers took about 1,000 s of CPU at reltol 1e-5 for 40 cycles, about
    1,000 time points a cycle, most of them in the 2 ns after each clock edge and the start of each phase. At
    reltol 1e-4 sel 3 sample 1 read 10.51 uV of output tone against 10.21 uV, under 1% of the tone at the 50 dB
    limit, in 489 s. chgtol 1e-13 on top of that cut the time to 309 s but read 18.5 uV, so chgtol stays at its
    default. With 20 clear cycles a run took 530 to 680 s of CPU in attempt 3, about four times the 150 s of the
    plan, so the 24 runs of a CI cost about 14,500 s.

    ==================================================== ======= =============
    Run (scratch unless named, schematic, tt)            Cycles  CPU time
    ==================================================== ======= =============
    psr sel 3 sample 1, reltol 1e-5 (signoff sim)        40      about 1,000 s
    psr sel 3 sample 1, reltol 1e-4                      40      489 s
    psr sel 3 sample 1, reltol 1e-4, chgtol 1e-13        40      309 s
    psr sel 3 sample 2, reltol 1e-4, no ripple           40      511 s
    psr sel 3 sample 2, reltol 1e-4, integrator 2 quiet  40      518 s
    psr sel 3 sample 2, reltol 1e-4, integrator 1 quiet  40      522 s
    psr sel 3 sample 2, reltol 1e-4, 20 clear cycles     50      635 s
    psr sel 3 sample 2, reltol 1e-4, record 6 cycles on  46      585 s
    psr sel 3 sample 2, as above with ripple             46      590 s
    psr, 4 cycles from 0, reltol 1e-5                    4       126 s
    psr, 4 cycles from 0, reltol 1e-4                    4       57 s
    psr, 4 cycles from 0, reltol 1e-4, chgtol 1e-13      4       36 s
    amplifier testbench, ss_cold (make dev)              n/a     334 s
    attempt 3, pi/8, tt, ss_cold and ff_hot (signoff)    52      580 to 665 s
    attempt 3, pi/3, tt (signoff)                        50      530 to 680 s
    ==================================================== ======= =============
