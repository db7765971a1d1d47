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

Start-up judged on one output with a stand-in load
    The startup bench loaded each bias output with a single-finger regular-Vt PMOS and judged ib1 alone, so a
    bias that started with a wrong ib2, vcm or vcmi read 1. Each output now drives the amplifier's own bias
    diode (low-Vt, W/L 20/1, four fingers, as XMPD of maytap_ota), and ib1, ib2, vcm and vcmi after both ramps
    are judged against the windows in maytap/design.py: 15% on the currents and 10 mV on the levels. With the
    real diode the currents read 10.28, 7.89 and 14.20 uA for ib1 at tt, ss_cold and ff_hot, against 10.09,
    7.73 and 13.98 uA before, and ib2 is three quarters of ib1 at every corner (signoff sim of bba5c3e,
    schematic).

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

Registers leaving reset inside the flip-flop's removal time
    The rising-edge registers took their asynchronous reset from the synchroniser's last stage, which is itself
    clocked on the rising edge, so their reset ended one clock-to-output delay after the edge that clocks them.
    That is inside the removal time of sky130_fd_sc_hd__dfrtp_1 (0.30 to 0.94 ns in the typical Liberty), so in
    transistors a register could leave reset on that edge, one edge before the RTL does. The kit's functional
    models have no removal check, so Icarus cannot show the hazard: the gate netlist and the RTL agreed there
    before the change too. The rising-edge registers are now released by a falling-edge stage, and the
    falling-edge registers by the synchroniser, so every register leaves reset half a cycle before its own edge.
    make logic-match (the gate netlist with unit delays against the RTL in Icarus, on the ringdown stimulus
    with a sel step every 30 cycles and a trim change) agrees in all 320 half cycles.

Ringdown model
--------------

Model notch from the capacitor ratios alone
    model_agreement compared the transistors with the notch of the drawn capacitor ratios, as if both
    amplifiers had infinite gain. The ringdown bench now breaks each amplifier's loop in its own integrator in
    the ringdown switch state, at the corner and sample of the ring, and reads the loop gain T at 1 kHz
    (benches/loop_gain.py, the circuit of the ota bench with a four-angle control section, 14 s of CPU). T holds
    the amplifier's gain and every capacitor on its summing node, so the model scales gB by T/(1 + T) for each
    integrator. At tt T reads 1169 to 1615 for integrator 1 and 1666 to 2138 for integrator 2 over the four
    angles, which lowers the model notch by 0.04 to 0.07% (scratch run of the loop-gain deck of 6da184c,
    schematic). The loop gain is taken with the outputs at their common mode; a ring of 0.5 V peak sees a little
    less.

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
    the same deck holds open in every cycle. That was with the logic as transistors and trtol 20. With the
    logic in Icarus, device bypass returned to the tone deck once it was compared with the same deck without it
    (scratch runs of CI-7e7b6ca's decks, schematic with extracted loads, on a loaded machine):

    ================================= ======= ========== ============ ===========================================
    Tone deck                         Cycles  Bypass     CPU (s)      Record
    ================================= ======= ========== ============ ===========================================
    tt sel 0                          24      off        85.0         17,924 iterations, matrix load 65.9 s
    tt sel 0                          24      on         62.7         17,851 iterations, matrix load 44.6 s
    ff_hot sel 0                      48      off / on   301 / 230    the same 40 decisions, x2 within 1.9 mV
    ss_cold sel 3                     48      off / on   292 / 238    the same 40 decisions, x2 within 0.9 mV
    tt sel 0, whole record            288     on         1,058        256 decisions right, 0.043 dB, 0.445 V
    ================================= ======= ========== ============ ===========================================

    The whole tt sel 0 record without bypass took 1,791 s in CI-7e7b6ca and read 0.225 dB and 0.423 V. The two
    records part at the first decision after the reset, which is taken on an x2 under 0.1 mV, so their tone
    errors and peaks differ as two records of the loop do. With the later breakpoint grid after each clock edge
    (see the entry on the refused ss_cold tone record), whole records with bypass at ff_hot and ss_cold sel 3
    decided all 256 inputs right and held each decision, and read 0.239 dB and 0.432 V, and 0.137 dB and 0.391 V,
    in 1,613 and 1,571 s of CPU, against 1,750 s each without bypass (signoff sim of e96fae3's tone deck with
    bypass, and of 9cd8dcf, schematic, on a shared machine). The supply rejection deck does not use bypass: on
    ff_hot pi/3 sample 1 it moved the output tone from 57.76 to 67.05 uV (518 and 419 s of CPU), far more than
    that bench can afford at its limit of about 39 uV.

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
    refuses each wrong record. With the logic in Icarus (see below) its registers left the solver, and the
    four-angle ringdown at tt, xtrtol 7 and two periods an angle, rang every angle after one kick, with a notch
    error of 0.018% at code 16 and a model error of 0.011% (signoff sim of 6b3cd20, schematic). At xtrtol 3
    (see below) tt rang every angle after one kick with a notch error of 0.060% and a model error of 0.064%,
    and ff_hot rang every angle after one kick in both transients, code 17, notch error 0.032%, 0.208% before
    trim, model error 0.085% (signoff sim of b91e65d, schematic). ss_cold did the same, code 14, notch error
    0.132%, 0.345% before trim, model error 0.138% (signoff sim of 445cfcb, schematic). The mismatch samples
    are still to be run.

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

Logic run as transistors in every whole-modulator iteration
    The synthesised logic and its 30 line buffers were 904 kit transistors, next to 687 in the analog cells,
    and every Newton iteration evaluated them all. The gate netlist now runs in Icarus through ngspice's
    d_cosim (the kit's functional models, 1 ns unit delays), behind adc_bridge inputs at half the supply and
    dac_bridge outputs with 0.2 ns edges, and each output drives its own sky130_fd_sc_hd__buf_2 as transistors.
    The buffers moved out of the RTL into spice/maytap.spice, so the deck holds 867 transistors (the buffers'
    180 among them) besides the bitstream's load flip-flop. Any XSPICE device makes ngspice force trtol to 1, so each deck sets xtrtol in its
    control section before run. A scratch run whose d_cosim model named a missing .vvp only warned
    ("mismatched XSPICE/co-simulator input counts: 11/0") and gave a dead loop (0.56 mV peak), so both benches
    refuse to start without build/syn/maytap_ctrl.vvp. Icarus draws no supply current, so the tone bench runs
    the gate netlist as kit-cell transistors for 12 cycles on its own supply, clocked and pinned as in the tone
    run, with the record's decisions on q through 1 kOhm and the 30 buffers as its load on another supply, and
    adds that power to power_mw. signoff names a $SIGNOFF_HEADER for a deck's post but writes no such file
    (signoff sim of 18924c4 and 852a312, tt), so this run takes its model lines from the top of the run's own
    deck. At tt it is 1.7 µW (0.93 µA) for 22 s of CPU time (the post of 36b0db5 on the record of 852a312,
    schematic). The tone run at tt and sel 0 took 1528 s of analysis time against a budget of 900 s, with a
    tone error of 0.110 dB, a node peak of 0.432 V and 1.335 mW (signoff sim of 852a312, schematic). The same
    deck took 1725 s on a busier machine in signoff sim of 36b0db5, which passed every tone row end to end. The
    four-angle ringdown at tt took 540 s of CPU time at xtrtol 7 and 725 s at xtrtol 3 (signoff sim of 4906866
    and b91e65d) against 350 s, and the sel 0 ring with the input tone 221 s at xtrtol 7 against 200 s.

Comparator decisions resolved by breakpoints, options chosen against trtol 1
    Each option was compared with xtrtol 1 on a short tone record (tt, sel 0, 8.5 cycles of settling and 24
    decisions) and on one ringdown span (sel 0, code 16, 27 C and 1.8 V, two periods of ring). The tone runs
    are scratch runs of 4654685's deck cut short, the ringdown runs scratch runs of its ringdown deck, all on
    the schematic.

    +--------------------------------------+--------+------------+-------------------------------------------+
    | Tone record, tt                      | CPU s  | timepoints | decisions against sign(x2); x1, x2 peaks  |
    +======================================+========+============+===========================================+
    | xtrtol 1, no breakpoints             | 313    | 8284       | none; 0.332 V, 0.264 V                    |
    +--------------------------------------+--------+------------+-------------------------------------------+
    | xtrtol 7, breakpoints every 0.2 ns   | 168    | 4486       | none; 0.392 V, 0.280 V                    |
    +--------------------------------------+--------+------------+-------------------------------------------+
    | the same at ss_cold                  | 172    | 4657       | none; 0.429 V, 0.257 V                    |
    +--------------------------------------+--------+------------+-------------------------------------------+
    | the same at ff_hot                   | 197    | 4700       | the first, at -0.03 mV; 0.439 V, 0.268 V  |
    +--------------------------------------+--------+------------+-------------------------------------------+

    The first decision after the reset is taken on an x2 below 0.01 mV in every run, so the records part from
    the first cycle on (9 of the 24 decisions differ between xtrtol 1 and 7) and cannot be compared decision by
    decision. Each record is judged against its own x2 instead: the smallest input decided after the first was
    9.7 mV at xtrtol 1 and 6.4 mV at xtrtol 7, each decided right. The open loop of the ringdown allows a
    one-to-one comparison.

    +--------------------------------------+--------+---------------------+---------------------------------+
    | Ringdown span, sel 0                 | CPU s  | ring frequency      | decisions against sign(x2)      |
    +======================================+========+=====================+=================================+
    | xtrtol 1, no breakpoints             | 429    | 249939.3 Hz         | only below 0.7 mV               |
    +--------------------------------------+--------+---------------------+---------------------------------+
    | xtrtol 3, breakpoints every 0.2 ns   | 349    | +52 ppm             | only below 0.6 mV               |
    +--------------------------------------+--------+---------------------+---------------------------------+
    | xtrtol 7, no breakpoints             | 234    | +344 ppm            | only below 0.3 mV               |
    +--------------------------------------+--------+---------------------+---------------------------------+
    | xtrtol 7, breakpoints every 0.2 ns   | 252    | +707 ppm            | only below 0.1 mV               |
    +--------------------------------------+--------+---------------------+---------------------------------+

    Every ringdown variant cleared, kicked once and held the loop open, and its undecided inputs fall at the
    ring's zero crossings. The breakpoints sit across the comparator's regeneration: the clock generator's cclk
    crosses 0.9 V, the latch outputs split by 0.2 V and then by 1.4 V at 1.95, 2.03 to 2.20 and 2.12 to 2.29 ns
    after the clock's falling edge starts at tt, 2.28 to 2.35, 2.40 to 2.60 and 2.56 to 2.78 ns at ss_cold, and
    1.74 to 1.75, 1.80 to 1.91 and 1.85 to 2.00 ns at ff_hot, so 1.2 to 3.2 ns covers every corner. The tone
    deck took xtrtol 7 with a breakpoint every 0.2 ns over that span, and has since added a grid after each
    clock edge (see the entry on the refused ss_cold tone record). At xtrtol 7 the ring frequency holds 0.03
    to 0.07% of solver error, against 0.5% for the notch rows and 0.25% for model agreement, and at ff it kept
    a kick for two cycles (next entry), so the ringdown deck uses xtrtol 3. It sets no breakpoints, because no
    decision feeds its open loop and at xtrtol 7 they moved the ring further from the trtol 1 result. In the
    four-angle run at tt and xtrtol 3, sel 0 rang at 249962.1 Hz, 91 ppm above the trtol 1 span (signoff sim of
    b91e65d). Rings are now two periods an angle, 116 cycles for the four angles in place of 200.

    Both long benches now refuse a record with a decision against the sign of x2 by more than the comparator's
    resolution and offset. Its own bench decides ±1 mV right at tt, ss_cold and ff_hot, and with a slow ramp
    after the steps it reads a nominal offset of 0.2 mV and, over eight mismatch samples at tt, -23.8, -4.8,
    -1.3, 0.2, 4.2, 6.2, 6.2 and 7.2 mV (scratch runs of 3879092's maytap_comp_tb, schematic). The bound is thus
    25.3 mV, wider than the 11 mV error of the earlier trtol 7 trial. That bench needed breakpoints too: with a
    0.5 ns step limit and none, it decided ±1 mV wrong at tt and ss_cold and read 6.8 mV of offset at tt.

Kick latch set back as its window closed, ff and xtrtol 7
    The four-angle ringdown at ff_hot's process under the trim condition (27 C, 1.8 V) held the kick in two
    cycles before the first ring, so integrator 1 took two kicks (0.58 V), and the bench refused the record
    (signoff sim of 4906866, xtrtol 7, 513 s of CPU time, schematic). The other three angles kicked once. A
    probe of that deck cut to 16 cycles (scratch run, 82 s) showed the latch's input node written to 0 V and
    its held node to -0.07 V within 1.94 ns of the next clock edge, and both back at 1.8 V as the window closed
    at 5.4 ns. The buffered kick line and p1 showed the trapezoidal rule's step-to-step ringing there (1.69 to
    1.90 V on kick). Over the first span alone (scratch runs of the same deck) xtrtol 7 kicked twice (213 s,
    250563 Hz), xtrtol 3 kicked once (289 s, 250514.2 Hz) and Gear at xtrtol 7 kicked once (309 s, 250515.0
    Hz), so the ringdown now runs at xtrtol 3. There the whole ff_hot bench rang every angle after one kick,
    at the trim condition and at the corner (688 and 786 s of CPU time, signoff sim of b91e65d, schematic).

    With the extracted wiring loads in the benches the first span kicked once at xtrtol 7, but the whole
    four-angle deck did not (scratch run of 6574e40's trim-condition deck at ff_hot, 453 s): sel 3 held the kick
    in two cycles, and open_held fell for one ring cycle of sel 1. In the failing cycle ngspice stepped 0.94 ns
    across the window's closing edge, where p1 also rises, and in that one step kick_in went from 0 to 2.1 V
    and the latch settled in its other state. At chgtol 1e-13 the truncation-error control does not see nodes
    of a few femtofarads, so the step is taken whole, and on a node of about 3 fF the capacitor's companion
    conductance in such a step (2C/h, about 6 µS) is weaker than the keeper, so the flipped latch is a solution
    of the step as well. A keeper four times stronger (0.42/0.5) does not help: a held kick flipped to 0 in
    the same kind of step and sel 1 lost its kick (scratch run, 413 s).

    Each window latch (open, kick and cross) now holds its input node on a 7 by 7 µm MIM capacitor, about
    100 fF. In a 1 ns step its companion conductance is about 200 µS, so a flip would need close to 200 µA
    into the node, six times the 30 µA that the keeper's NMOS drives at ff under the trim condition (scratch
    operating point), and the closing edge's coupling moves the node by millivolts. The same deck with the
    capacitors kicked once at every angle and held open in every ring cycle at xtrtol 7 (scratch run, 413 s),
    and so did the deck of the shortened schedule (scratch run of 4e16fcd's deck at xtrtol 7, 384 s), although
    its comparator decided an x2 of -181 mV wrong in the third ring cycle of sel 1. The whole ff_hot bench does
    the same at xtrtol 3, with every decision right (see the next entry). The clock generator testbench keeps
    its gaps, and the input gate still writes the node within the first half of the window:

    ======== =========== ========== ============== ============== ============
    Corner   Least gap   Window     Kick written   Kick cleared   Open cleared
    ======== =========== ========== ============== ============== ============
    tt       4.18 ns     4.33 ns    1.59 ns        0.77 ns        0.76 ns
    ss_cold  5.17 ns     5.33 ns    2.45 ns        0.98 ns        0.98 ns
    ff_hot   3.59 ns     3.75 ns    1.15 ns        0.61 ns        0.61 ns
    ======== =========== ========== ============== ============== ============

    The write times run from the window opening to 90% (written) or 10% (cleared) of the supply on the input
    node (make dev of the clock generator testbench on 4e16fcd, schematic, 140 to 164 s of CPU a corner). The
    gaps and the window are those of the cell without the capacitors to 0.01 ns, and there the kick was
    written in 0.22 ns and cleared in 0.08 ns at ff_hot. The held node moves by under 12 mV once its window
    has closed, and dk closes in the kick cycle of the testbench only, as before.

Ringdown transient over its CPU budget
    A four-angle ringdown transient cost 683 to 793 s of CPU in CI-7e7b6ca against 350 s. It ran 116 cycles:
    6 before the release of rst_n, 2 more before the first angle, then for each angle 6 lead cycles and two
    periods of ring. Each pin change now lands 60 ns before the clock edge that registers it, in the last cycle
    of the previous ring, which saves the register cycle of every angle after the first, so a transient holds
    113 cycles. The run-in keeps one spare cycle after the kick, and the release keeps its 6 cycles, because the
    first samples after the kick still carry the settling of the whole circuit from its operating point. With
    the release one cycle in and no spare (scratch run of the trtol 1 deck below cut that way, 296 s), the
    sel 0 ring fitted 0.47% high from the first sample after the kick and 0.13% high from the second. With 6
    release cycles a fit from the first sample after the kick reads 47 ppm above the bench's, and fits started
    one or two samples later read 28 and 40 ppm below it.

    The sequencer releases the clear for one cycle with the loop still closed before its first clear, and at
    xtrtol 7 the comparator decided that cycle's 131 mV input wrong at ff_hot, so the bench refused the record.
    The deck now places a breakpoint every 0.2 ns from 1.2 to 3.2 ns after the falling edge of that one cycle,
    as the tone deck does in every cycle, and the decision came out right (scratch run at ff_hot, 16 cycles,
    63 s). The ring itself gets no breakpoints.

    The table compares the options at tt with the trtol 1 ring of sel 0. Every option ran the first span of
    4e16fcd's trim-condition deck (46 cycles, scratch runs, schematic with the extracted wiring loads), the
    trtol 1 run without the deck's breakpoint source. The xtrtol 3 and 7 options also ran the whole
    trim-condition transient of 113 cycles (signoff sim of 4e16fcd at tt with XTRTOL set to each value), which
    rang sel 0 at the span's frequency and gives the errors, at code 16.

    ================ ============ =========== =========== ========= ========== ======== ================
    Option           First span   Transient   sel 0 (Hz)  Against   Untrimmed  Model    Decisions
                     CPU (s)      CPU (s)                 trtol 1   error      error
    ================ ============ =========== =========== ========= ========== ======== ================
    xtrtol 1         344                      249921.2                                      right
    xtrtol 3         233          605         249929.8    +34 ppm   0.084%     0.011%   right
    xtrtol 5         189                      250021.1    +400 ppm                      right
    xtrtol 7         157          431         250006.8    +343 ppm  0.051%     0.046%   one undecided
    xtrtol 7, bypass 127                      249660.9    -1042 ppm                     right
    ================ ============ =========== =========== ========= ========== ======== ================

    Every option cleared, kicked once and held the loop open. The decisions are those of the longest run.

    At xtrtol 7 the ring of sel 0 lies just outside 0.03% of trtol 1, and the comparator left one decision
    between the logic levels 58 ns after it fired, on an x2 of -0.25 mV at a zero crossing of the ring. That
    is the large step through the comparator's regeneration that the tone deck's breakpoints avoid, and at
    ff_hot the same step decided a -181 mV input wrong inside a ring (previous entry). Device bypass cut the
    span's CPU by a fifth and moved the ring by 0.1%, and xtrtol 5 lay further from trtol 1 than 7 did. The
    ringdown therefore stays at xtrtol 3. The whole bench at xtrtol 3 then cleared, kicked once and held the
    loop open at every angle of every transient, with every decision right (signoff sim of 4e16fcd, schematic
    with the extracted wiring loads):

    ======== ===== =========== ========== =========== =====================================
    Corner   Code  Notch error Untrimmed  Model error CPU, trim condition and corner (s)
    ======== ===== =========== ========== =========== =====================================
    tt       16    0.084%      0.084%     0.011%      605 (one transient)
    ss_cold  14    0.115%      0.411%     0.167%      606 and 540
    ff_hot   17    0.025%      0.197%     0.018%      631 and 587
    ======== ===== =========== ========== =========== =====================================

    A transient still costs 1.5 to 1.8 times the plan's 350 s on an unloaded core. The three cycles saved
    are 2.6% of it, and the rest needs a cheaper cycle (a lighter clock generator, or breakpoints that let
    xtrtol 7 decide every zero crossing and keep the ring within 0.03% of trtol 1).

Kit cells without junction areas (open)
    The kit's netlists give the standard cells no ad, as, pd or ps, so their edges are faster than silicon.
    syn/kit_cells.py writes build/syn/kit_cells.spice with the kit cells the benches use, each transistor with
    its width times 0.29 µm of area and the matching perimeter, as xschem's sky130 symbols draw them. The
    ringdown bench and the logic's supply run include it. A plain deck's include of it is dropped by signoff,
    which puts the kit's own cells into the run's cells.spice (signoff sim of 4654685, tt), so the tone run
    still simulates its buffers and load flip-flop without junctions. A [[cell]] entry for
    sky130_fd_sc_hd__buf_2 and sky130_fd_sc_hd__dfxtp_1 with schematic = "build/syn/kit_cells.spice" in
    signoff/maytap.toml makes signoff take the file's cells (a scratch copy of that configuration under
    another name, tt).

Tone record at ss_cold refused for a wrong decision
    In CI-7e7b6ca the tone bench refused its ss_cold sel 3 record: q read 0 a quarter cycle after the falling
    edge of cycle 145, against an x2 of +87.1 mV. That run's deck, cut after cycle 146 with the comparator's
    nodes saved, gave the same record to within 23 pV of x2 (scratch run of 7e7b6ca's deck, schematic). The
    comparator decided right. Its outputs split by 1.4 V 2.65 ns after the clock's falling edge started, q rose
    and valid followed by 3.5 ns, and the decision of cycle 144 on -5.2 mV had resolved just as fully 0.15 ns
    later, so neither a slow latch after a small decision nor an incomplete reset was at fault. The fault came
    in one step of 1.19 ns, from 6.2 to 7.4 ns after the edge, across the start of phase 2 and of the DAC
    switches. In that step the latched StrongARM and its SR latch both took their other states (out_p from 0
    to 1.61 V, q from 1.71 to 0.18 V), and the later steps alternated about the new state with the trapezoidal
    rule's ringing. The breakpoints ended at 3.2 ns, and the comparator's nodes hold a few fC, far below chgtol,
    so nothing held the step short there.

    The comparison with trtol 1 is one to one: the same deck was stopped 172.75 cycles in, mid phase 2 before
    record cycle 141, and resumed to the same end after option trtol and an alter of the breakpoint source in
    its control section (scratch runs of 7e7b6ca's deck, schematic). The table covers record cycles 141 to 146.

    +-------------------------------------------+------------+---------+----------+--------------+-----------+
    | ss_cold sel 3, record cycles 141 to 146   | Iterations | Points  | x2 of    | x2 of 145,   | x2 of 146 |
    |                                           | a cycle    | a cycle | 144      | decision     |           |
    +===========================================+============+=========+==========+==============+===========+
    | xtrtol 7, every 0.2 ns over 1.2 to 3.2 ns | 745        | 126     | -5.2 mV  | +87.1 mV, 0  | -48.8 mV  |
    | after the falling edge (CI)               |            |         |          |              |           |
    +-------------------------------------------+------------+---------+----------+--------------+-----------+
    | xtrtol 1, no breakpoints                  | 1349       | 186     | -3.2 mV  | +89.9 mV, 1  | -270.7 mV |
    +-------------------------------------------+------------+---------+----------+--------------+-----------+
    | xtrtol 7, every 0.2 ns over 1.4 to 3.2 ns | 795        | 142     | -4.7 mV  | +88.7 mV, 1  | -270.9 mV |
    | and every 1 ns from 4.2 to 9.2 ns         |            |         |          |              |           |
    +-------------------------------------------+------------+---------+----------+--------------+-----------+

    At trtol 1 the steps over the start of phase 2 were 0.03 to 0.1 ns and the latch moved by 3 mV. With a
    breakpoint every 1 ns they stay at about 0.5 ns or less, ngspice restarts after each breakpoint with a
    first-order step, which damps the ringing, and out_p stayed within 1 mV of 0 V.

    The post now also reads q mid phase 1 of the next cycle and refuses a record in which a decision changed
    before the DAC of integrator 2 used it, because such a change passes the check against sign(x2). None of the
    eight records of CI-7e7b6ca holds one. With breakpoints after the falling edge alone (e966435), the ff_hot
    sel 3 record did: in cycle 3 the SR latch took q from 0 to 1.38 V in one step of 0.94 ns across the
    comparator's reset and the start of phase 1, 4 to 5 ns after the rising edge, with the same ringing, and
    integrator 2 then integrated the wrong feedback, so x2 of cycle 4 read -307 mV where trtol 1 gives +52.5 mV.
    bs had already taken the right value on the rising edge. The same comparison over record cycles 2 and 3
    (stopped 34.75 cycles in, scratch runs of e966435's deck, schematic):

    +-------------------------------------------+------------+-----------------------------------------------+
    | ff_hot sel 3, record cycles 2 and 3       | Iterations | q of cycle 3 (x2 -37.0 mV), a quarter and     |
    |                                           | a cycle    | three quarters of a cycle after the edge      |
    +===========================================+============+===============================================+
    | xtrtol 7, breakpoints after the falling   | 747        | 0, then 1.89 V                                |
    | edge only (e966435)                       |            |                                               |
    +-------------------------------------------+------------+-----------------------------------------------+
    | xtrtol 1, no breakpoints                  | 1191       | 0, then 0                                     |
    +-------------------------------------------+------------+-----------------------------------------------+
    | xtrtol 7, every 1 ns from 3.2 to 8.2 ns   | 819        | 0, then 0                                     |
    | after each edge as well                   |            |                                               |
    +-------------------------------------------+------------+-----------------------------------------------+

    The tone deck now sets a breakpoint every 1 ns from 3.2 to 8.2 ns after each clock edge, besides those
    every 0.2 ns across the decision. The switching lies within these spans at every corner: p2 crosses half
    the supply 5.3 ns after the falling edge starts at ff_hot and 6.1 ns at tt (scratch runs of the clock
    generator bench of 6574e40, schematic), the DAC switches draw their current 6.5 to 7.8 ns after it at
    ss_cold, and cclk falls and p1 rises 3 to 5 ns after the rising edge at ff_hot and 4.7 to 7.3 ns after it
    at ss_cold. To pay for part of the cost the finer breakpoints now start at 1.6 ns, still ahead of cclk at
    ff_hot, which crosses 0.9 V at 1.74 ns.

    ==================================== ======== ========= ============= =========== ==========================
    Whole tone run, schematic            CPU (s)  Points    tone_error_db node_peak_v Decisions
                                                  a cycle
    ==================================== ======== ========= ============= =========== ==========================
    CI-7e7b6ca, ss_cold sel 3            1818     129       refused       refused     one wrong at +87.1 mV
    7e49404, ss_cold sel 3               1390     147       0.114         0.432       all 256 right and held
    e966435, ss_cold sel 3               1425     140       0.116         0.434       all 256 right and held
    e966435, tt sel 0                    1291     142       0.136         0.399       all 256 right and held
    e966435, ff_hot sel 3                1429     142       refused       refused     one changed in cycle 3
    9cd8dcf, ff_hot sel 3                1750     168       0.046         0.433       all 256 right and held
    9cd8dcf, ss_cold sel 3               1750     165       0.109         0.410       all 256 right and held
    ==================================== ======== ========= ============= =========== ==========================

    Each run after CI-7e7b6ca is signoff sim of the commit named, on a machine shared with other runs. On the
    same machine the old deck took 800 s for the first 179 cycles of the ss_cold record, about 1,290 s for a
    whole run. The breakpoints after both edges thus cost about 30% more points a cycle and 35% more CPU time,
    and a tone run now takes about 1,750 s against its budget of 900 s. A sparser grid after each edge is the
    next step, checked one to one on both spans above before it replaces this one. A breakpoint every 2 ns
    (3.2 to 7.2 ns after the rising edge, 4.2 to 8.2 ns after the falling one) already held q in the ff_hot span
    at 743 iterations a cycle and decided cycle 145 of the ss_cold span at +90.3 mV, with x2 of cycle 146 at
    -270.9 mV, at 851 iterations a cycle (scratch runs as above), but no whole record has run with it yet.

Loop gain collapsed under a mismatch sample's offset
    The ringdown's loop-gain deck held each summing node at vcmi through 1 TH and broke the loop at the
    amplifier outputs, so nothing held the output at DC. With a mismatch sample's offset the output left its
    linear range, the loop gain fell, and the tt samples of CI-7e7b6ca printed model errors of 0.76 to 7.25%
    against 0.012 to 0.168% at the nominal corners (schematic). The amplifier loop bench, whose circuit the
    loop-gain deck reuses, now holds each virtual ground at vcmi plus or minus half the output difference
    through the same 1 TH inductors, so each amplifier stands in unity feedback at DC and is open from a few
    hertz up. At sel 0 the loop gains at 1 kHz of integrators 1 and 2 read 1517.8 and 1861.4 at tt (1517.7 and
    1861.4 before), and 1505.9 and 1737.5, 1296.5 and 1596.4, 1404.4 and 1730.6 for tt samples 1 to 3, where
    they had read 49.6 and 80.3, 1256.8 and 45.6, 10.8 and 67.0 (scratch runs of 6f8000e's loop-gain deck on
    the headers of CI-7e7b6ca, schematic). The least phase margin at tt is unchanged at 68.016 degrees
    (signoff sim of 6f8000e). In CI-72a9fd5 the six tt samples then read model errors of 0.011
    to 0.033% (schematic with extracted loads). In that run the amplifier loop bench found no operating point
    at ff_hot in integrator 2's reset state, where the reset switches already close the DC loop, and the row
    ota_phase_margin had no figure there. The servo is now off in the reset state only. The bench then reads
    68.02, 69.93 and 66.25 degrees at tt, ss_cold and ff_hot, as before the servo, and the planted
    wide_pair_cascode fault still fails the row at every corner with 56.33, 58.52 and 52.79 degrees (signoff
    sim of defb10b and of a patched copy of it, schematic). The ringdown state keeps the servo, and the
    loop-gain deck of ff_hot gives the same gains as in CI-72a9fd5 (scratch run of defb10b's deck on that
    run's header).

CPU time of the whole CI
    The table gives the CPU of each bench in CI-7e7b6ca (8 cores), from the runs' own logs: ngspice's analysis
    time for the tone runs and the post's supply run, and the time each ringdown transient printed. The psr
    runs print no CPU time, so their figure is the wall time of each run's folder, which on a loaded core is an
    upper bound.

    ================== ====== =============================== ============== ===========
    Bench              Runs   CPU a run (s)                   Total (s)      Budget a run
    ================== ====== =============================== ============== ===========
    modulator          8      1,810 to 1,920 with its post    about 14,800   900
    ringdown           9      683 to 793 a transient, 11      about 8,400    350
                              transients, 20 for loop gains
    psr                24     about 600 to 700                about 15,600   150
    ringdown_tone      1      288                             288            200
    ota, startup       6      37 and 3                        about 120      60, 10
    int1 configuration 1      214 (signoff run of 57b514c)    214            60 (int1_loop)
    faults             3      startup and ota reruns 47 s     about 70
    ================== ====== =============================== ============== ===========

    The whole run of signoff/maytap.toml took 35,976 s of user CPU and 5,220 s of wall time on 8 cores
    (/usr/bin/time of .ci/run), against 21,600 CPU seconds allowed and 14,400 aimed at. The tone run costs about 6.3 s a cycle: xtrtol 7 and the breakpoints across the
    comparator's split took back the saving of the logic in Icarus. The psr deck costs about 12 s a cycle at
    reltol 1e-4, and its 20-cycle clear is 40% of the run. Reaching the budget needs about half the transistor
    evaluations a cycle (the clock generator's 274 transistors are the largest share after the switches), a
    clear at a looser tolerance than the record, and a psr record nearer 24 cycles, each checked against trtol 1
    as the options were.

CPU time of the whole CI, second attempt
    CI-72a9fd5 (8 cores) ran the tone deck with device bypass and the breakpoint grid after each clock edge,
    the ringdown with a kick latch that holds at xtrtol 7 and a 113-cycle schedule (still at xtrtol 3), and
    the supply rejection lead at reltol 1e-3 up to its last four cycles. The table gives each bench's CPU
    from the runs' own logs: ngspice's analysis time with the post's supply run for the tone runs, the time
    each ringdown transient printed, and the analysis time each psr run now prints.

    ================== ====== =============================== ============== ===========
    Bench              Runs   CPU a run (s)                   Total (s)      Budget a run
    ================== ====== =============================== ============== ===========
    modulator          8      1,168 to 1,344 with its post    10,193         900
    ringdown           9      611 to 680 a transient, 11      7,185          350
                              transients
    psr                24     304 to 470                      9,578          150
    ringdown_tone      1      211                             211            200
    startup            3      1 to 2                          4              10
    faults             2      the reruns, 490 s               490
    ================== ====== =============================== ============== ===========

    The whole run took 28,772 s of user CPU and 4,282 s of wall time (/usr/bin/time of .ci/run), against
    35,976 s in CI-7e7b6ca, and the int1 configuration (about 120 s, signoff run of defb10b) did not run
    after its failure. The tone runs gained from bypass and lost about a third a cycle to the breakpoints
    that keep their decisions right, so the three long benches are each still two to three times their
    budgets. Most time points lie within 10 ns of a clock edge, where every transistor of the clock
    generator switches, so its 274 transistors are the next cut.

CPU time of the whole CI, with the model, the logic and the flow
    CI-0d020b0 (8 cores, nothing else running) ran both configurations whole, with the model bench, the logic
    bench, the stock flow and two more planted faults. The table gives each bench's figure from its own logs:
    ngspice's analysis time for the tone and supply rejection runs and the CPU time the command benches printed.

    ================== ====== =============================== ============== ===========
    Bench              Runs   CPU a run (s)                   Total (s)      Budget a run
    ================== ====== =============================== ============== ===========
    modulator          8      1,210 to 1,314, without post    10,111         900
    ringdown           9      604 to 676 a transient, 11      7,056          350
                              transients
    psr                24     321 to 507                      10,112         150
    ringdown_tone      1      272                             272            200
    model              3      28, 73 and 56 (block decks)     157            150
    logic              1      4.4 (Icarus)                    4              300
    flow               1      167 user, 15 system             182            300
    faults             5      the reruns, 78 s and 19 s       97
    ================== ====== =============================== ============== ===========

    The whole run took 29,048 s of user CPU and 3,955 s of wall time (/usr/bin/time of .ci/run), against
    28,772 s and 4,282 s in CI-72a9fd5. CI-d01d261, the same benches on the commit before with two long tone
    records of ``make long-spectrum`` running beside it, took 28,648 s and 4,715 s, and there ngspice's analysis
    times read about a quarter higher (1,588 to 1,700 s a tone run, 407 to 566 s a psr run), more in all than the
    user time of the whole run, so under such a load that figure is no measure of the CPU charged.

CPU time of the whole CI, CI-22ee5de
    CI-22ee5de (8 cores, nothing else running) ran the same benches as CI-0d020b0 on a commit that changed only
    documents, and gave the same figures. The table gives each bench's figure from its own logs: ngspice's
    analysis time (the last, cumulative line of each run.log) for the tone and supply rejection runs, the CPU
    time the command benches printed for each deck, and signoff's own time for the planted faults.

    ================== ====== =============================== ============== ===========
    Bench              Runs   CPU a run (s)                   Total (s)      Budget a run
    ================== ====== =============================== ============== ===========
    modulator          8      1,247 to 1,350, without post    10,303         900
    ringdown           9      531 to 640 a transient, 11      6,528, and 207 350
                              transients; 5 to 38 a block     for the block
                              deck of the model side          decks
    psr                24     300 to 439                      8,692          150
    ringdown_tone      1      204                             204            200
    model              3      29, 51 and 34 (block decks)     115            150
    logic              1      2.7 (Icarus)                    3              300
    flow               1      124 user, 9 system              133            300
    faults             5      65 s and 15 s (signoff's time)  80
    ================== ====== =============================== ============== ===========

    The whole run took 27,025 s of user CPU, 144 s of system CPU and 3,633 s of wall time (/usr/bin/time of
    .ci/run), against 29,048 s and 3,955 s in CI-0d020b0. Between the two commits only documents, plots, a
    Makefile comment and signoff/pending changed, so the 7% lies in the runs, not in the design or its decks.
    It is still over the 21,600 CPU seconds allowed and the 14,400 aimed at, so ci_cpu_budget stays open (three
    attempts recorded below).

Where a cycle's time goes, and the clock generator cut (third attempt)
    A scratch run of the supply rejection deck of CI-72a9fd5 (tt, sel 3, sample 1, ten cycles, reltol 1e-4,
    schematic) saved every time point. A cycle held about 260 points, of which about 210 lay in four clusters of
    1 to 3 ns: the rising clock edge with phase 2 and delayed phase 2 falling, the comparator clock and phase 1
    rising about 4 to 6 ns later, phase 1 falling with the decision on the falling edge, and phase 2 rising about
    5 ns after it. Each cluster takes 40 to 60 points wherever its transitions fall, and between the clusters the
    step grows to about 9 ns. A cycle's CPU is thus about 260 points times 4.7 Newton iterations times the cost
    of one evaluation of all 890 transistors (the integrators 353, clock generator 274, line buffers 180,
    comparator 39, bias 22, bitstream flip-flop), of which the transistor models take three quarters.

    The lighter clock generator was tried first on that deck: the 14 always-on transmission gates of the
    complementary splitters (28 transistors) were taken out and each pair driven from one node. The run took
    4,343 points and 20,122 iterations against 4,374 and 20,495, so the cut saves its share of the transistor
    count, about 3%, and removes no cluster. Every other part of the clock generator switches inside the same
    clusters, so even a generator of half the size would save about 15%, and the kit buffers of the 25 static
    lines, run as buf_1 rather than buf_2, about 6% more. The budget needs about 45% less a cycle at the compared
    tolerances, which no cut of this kind reaches, so ci_cpu_budget stays open with its figure. The generator was
    left as it is, since it holds the kick and decision timing that the corners were closed on.

Extracted first integrator too costly for every whole-modulator bench (open)
    With the extracted first integrator in every whole-modulator bench, the first ringdown transients of a CI
    run (e0adc08, 8 cores) took 1231 and 1249 s of CPU at tt and tt sample 5, against 725 s on the schematic
    (signoff sim of b91e65d). A 12-cycle cut of the tone deck took 124 s with the extracted cell and 100 s
    with every coupling under 1 fF (4777 of its 5670 wiring capacitors, 0.76 pF of its 21.1 pF) lumped to
    ground at both ends (scratch runs of 7990e96's deck on a loaded machine). Scaled to the whole run, the CI
    would have taken over two hours on 8 cores, so the run was stopped after the first rings. Those rang all
    four angles at tt with one kick each and every decision right: 249043.5, 332320.8, 497991.1 and 663199.7 Hz,
    -0.38, -0.30, -0.40 and -0.52% from the notches at code 16, a common gB error of -0.770% and code 14. The
    whole-modulator benches now run the schematic of the first integrator with its extracted wiring loads on the
    summing nodes and outputs (spice/maytap_int1_loads.spice, added by make), and the ringdown prints whether
    it ran the extracted cell, which the row ringdown_extracted holds at 1. A lighter clock generator, fewer
    coupling capacitors in the extracted cell, or a looser analysis where the comparison with trtol 1 allows,
    would bring the extracted cell back into the benches.

Extracted first integrator with its fingers merged (open)
    Magic extracts each finger of a generated device as a transistor of its own, which is why the extracted
    cell held 523 transistors against the schematic's 225. ``make pex`` extracts the flattened layout with Magic
    (layout/extract.tcl, capacitance only, every coupling kept) and merges each group of parallel fingers with
    the same model, terminals, width and length into one device with nf and the summed junctions of each of its
    nets (layout/merge_fingers.py). That leaves 226 transistors and 5,883 capacitors, and signoff accepts the
    netlist as the cell's own extraction with an LVS match. The merge does not move the ring. At tt and code 16
    the four angles rang at 249043.5, 332320.9, 497994.5 and 663204.5 Hz against 249043.5, 332320.8, 497991.1
    and 663199.7 Hz with the fingers apart, in 822 s of CPU against 1231 s (signoff sim of 2f1d7b9 against the
    CI run of e0adc08). Moving the 4,990 couplings under 1 fF to ground at both nets made the ringdown deck's
    operating point fail (gmin and source stepping fail on both netlists, and ngspice's transient operating
    point, which the full netlist passes, stopped at a timestep too small), so every coupling stays.

    The drawn cell does not trim as the design's table says. Its common gB error at tt is -0.770%, so the
    procedure chose code 14, which left -0.147, -0.074, -0.249 and -0.409% at the four angles where the table
    expected about zero (the corner transient of the same run). Single rings of sel 0 at codes 16 and 8
    (scratch runs of 2f1d7b9's deck, 46 cycles each) moved the ring by 1.504% on the drawn cell and by 1.446% on
    the schematic with its extracted wiring loads, where the model gives 1.446%, while code 14 moved it by only
    0.236% against 0.356%. The wiring thus adds weight to each bit, about 7.1 units to bits 1 and 2 together
    against 6, and bit 4 less bit 3 weighs about 8.5 units against 8. The capacitor-ratio model then lies
    0.4 to 0.5% from the drawn cell, past the 0.25% of model_agreement, so the notch rows stay on the schematic
    with its extracted wiring loads. Three ways are open: a trim table and model coefficients taken from the
    extracted capacitances, trim lanes redrawn so that no bit couples to its neighbours or the summing nodes
    (the trim bottom plates carry 180 to 230 fF each, about 50 fF of it to the next bit), or a second ring at
    another code, from which the procedure takes the real step. A sel 0 ring cost 364 to 369 s of CPU on the
    drawn cell against 249 to 254 s on the schematic with its wiring loads, on a machine shared with other runs.

    signoff's extraction of the cell shows where part of the extra weight comes from. Besides its MIM units, each
    trim bit's bottom-plate net couples to its summing node by 0.67 to 8.79 fF, 11 to 17% of the bit, while the
    output couples to the summing node by 75 fF, 5.6% of Ci1's 1,350 fF. Relative to Ci1 each bit is then 5 to
    11% heavier than drawn. That predicts 1.49% for the step from code 16 to 8, against 1.504% measured, but
    0.32% for the step to code 14, against 0.236%, so part of the difference lies elsewhere. A model that takes
    each array's extracted capacitance to its summing node, and a trim table from the same figures, is the next
    attempt at the drawn cell's rows.

    The operating point of every deck that holds this extraction fails its gmin and source stepping and falls
    back on ngspice's transient operating point. One node of the netlist, m1_n35456_57#, touches nothing but
    capacitors: it is the body of the amplifier's metal tie RTIE (res_generic_m1 between ctrl and cmfb), whose
    1 by 1 um of metal 1 Magic writes as a node of its own beside the resistor between the two ends. signoff's
    own extraction of the cell holds no such node. Tying that body to one end of the tie, as its metal is, must
    come with the extraction before the benches take it.

    The one-shot trim fails on the drawn cell at two corners. Found at 27 C and 1.8 V from the design's table and
    held, it leaves pi/3 past 0.5% at ss_cold (-20 C, 1.71 V) and at ff_hot (85 C, 1.89 V). An AC transfer of
    the extracted cell at tt gives the five bits 0.140, 0.251, 0.450, 0.859 and 1.697 units against 0.100,
    0.200, 0.399, 0.799 and 1.598 drawn, so codes 15 and 16 give almost the same gB and the table mispredicts
    the step it takes; the slow corner also spreads the angles, and the move from 27 C and 1.8 V to the corner's
    temperature and supply adds to the table's miss. These figures are those reported in the issue "Documents:
    the trimmed notch of the drawn first integrator fails 0.5% at ss_cold and ff_hot" (extracted layout, not run
    in CI, not repeated here). The fix is the one above: a trim table and model from the extracted
    capacitances, or trim lanes redrawn so the bits stay binary.

First integrator layout
-----------------------

The first integrator is drawn by layout/maytap_int1.tcl (``make layout``) from the kit's device generators.
Every transistor sits in one row with its own guard ring, the p network on the left, the amplifier about the
axis and the n network on the right, mirrored. The switches on the summing nodes stand next to the amplifier,
and the trim switches next to them. The reset switches stand beside the input quad. Above the row, a bus holds
one metal-3 track for each net, and every terminal reaches its track on a metal-2 stub. The capacitor units
stand above the bus in one grid of 20 by 12 units inside a ring of dummies tied to vss. Each array shares the
grid with its other half in quads about the centre, so both halves of every array have the grid centre as
their centroid, and the trim units sit in the ring of cells around Ci1. Each net of a column has one lane
beside it, metal 4 for top plates and metal 2 for bottom plates. A top plate reaches its lane over the others
on metal 5 and a bottom plate, through a via inside its metal 3, under them on metal 1. The lane after each
summing node's and network output's lane stays empty.

The bus is ordered from the grid down. The summing nodes' grid tracks run between the references and vcmi,
then come the network outputs' grid tracks, the other grid nets, the shared nets, the summing nodes' device
tracks and the clocks and controls. Below the controls lie the switched top plates of the input arrays, the
amplifier's own nets, its outputs and the network outputs' device tracks. Each summing node and network output
has a grid track, which the lanes and the devices under the grid reach, and a device track for the switches
beyond the amplifier, joined beside the amplifier. An empty track lies on each side of these tracks.

.. figure:: maytap_int1_layout.png

   maytap_int1 as drawn by make picture from the layout of fd3fbf2, 1298 by 245 um.

Trim units below the generator's minimum side
    The kit's MIM generator refuses a side under 2 um, and the trim units are 1.43 um (scratch trial of the
    generator in Magic). The script passes wmin and lmin of 1 um, which capm.1 allows, and both DRC decks pass.

Tie resistor shorted by its own stubs
    The first draft matched everything but the metal-1 tie resistor, whose two ends were on one net, so ctrl and
    cmfb were shorted (signoff extract of the draft before 5da117b). The resistor's ends were taken in the order
    of the generator's file, so the stub of the lower end ran up through the via of the upper one. The ends are
    now sorted by height and the lower end's stub steps aside.

Spacing between via pads of one net
    5da117b failed both DRC decks with 746 metal-3 and 534 metal-4 spacing errors in KLayout (signoff run --only
    drc of 5da117b). The via pads were wider than the 0.3 um tracks and lanes, so two stubs of one net on one
    track left a notch under the minimum space. The tracks are now as wide as the via pads (0.42 um) on a 0.75
    um pitch, and the lanes are on a 0.75 um pitch, so that two via-3 pads of one net on one track keep their
    space. fc17dd1 passes both decks.

Estimated loads in the schematic of a drawn cell
    LVS refused the schematic because it held 38 ideal capacitors, the estimated bottom-plate parasitics of the
    arrays and the wire loads of maytap_int1 (signoff run --only lvs of fc17dd1). The design script now also
    writes maytap_units_drawn.spice, the same arrays without estimates, for the drawn cell, and
    spice/maytap_int1.spice has lost its wire loads. The benches that still take the schematic of integrator 1
    now see no wire estimate on it until they take its extracted netlist.

Floating dummy units in the extracted netlist
    The first loop bench on the extracted cell found singular matrices, and gmin and source stepping failed,
    because the dummies had their plates shorted but tied to nothing (signoff sim of be5e595 with the first
    int1_loop deck, 347 s of CPU). They are now tied to vss on a metal-5 ring, and the two spare cells inside
    the grid to vcmi. The ring still floated in 3692ee1, because via 4 was drawn at half the kit's minimum of
    1.18 um and Magic wrote no cut, while neither DRC deck flagged it. From 74b729d the bench runs cleanly in 62
    s of CPU at tt.

Loop row judged on the schematic
    With the bias, the second integrator and the quantizer listed as cells of the configuration, signoff judged
    the phase-margin row as met on the schematic only, because those cells have no layout (signoff run of
    1d945ca). The bench now loads them as subcircuits of its own, which make netlists writes as
    build/netlist/CELL.sub.spice, and the row is judged on the extracted first integrator.

Via 4 over a MIM contact
    The first lanes shared by the units of one net reached each top plate with a via 4 at the unit's centre. LVS
    then found every such top plate on a net of its own, while both DRC decks passed (signoff run --only lvs of
    the draft of 6aff980). Painting via 4 over the MIM contact replaces the contact under it, so the plate lost
    its connection. The via 4 now sits beside the unit, at the end of a metal-4 stub. The first lane of each
    column was then 1.2 um from that via and broke via4.2 89 times, so the shared lanes start one pitch further
    out.

Summing nodes and outputs loaded by the wiring (open)
    The extracted summing nodes carried 510 fF (vgp) and 586 fF (vgn) of wiring and the network outputs 588 fF
    (x1p) and 607 fF (x1n), against the schematic's estimates of 8 fF and 25 fF (signoff run of 102d4ae,
    extracted). The summing-node device tracks ran across the whole left or right half of the amplifier to the
    input quad, the reset switches pulled vgn and both outputs across the whole row, every trim switch reached
    the outputs on a stub across the bus, and vdd ran between vgp and vgn. The reset switches now stand beside
    the input quad, the quad and the reset switches reach the summing nodes on their grid tracks, and the
    outputs have device tracks at the bottom of the bus (b6dcb1e). The table gives the extracted wiring of
    each net (signoff runs of 102d4ae and fd3fbf2, extracted). Of what is left on vgp, about 200 fF is in the
    grid (a scratch extraction of b6dcb1e's layout without the vgp lanes read 225 fF), and 75 fF of that is
    between the units' own plates, in parallel with Ci1. The lanes of the 27 Ci1 units and the 31 trim units,
    one unit to a cell, run through about half the columns of the grid. Packing the trim units several to a
    cell, and an amplifier no wider than the grid, are the next steps toward the 200 fF that is wanted.

    ====== ============ ============
    Net    102d4ae (fF) fd3fbf2 (fF)
    ====== ============ ============
    vgp    510          412
    vgn    586          425
    x1p    588          347
    x1n    607          350
    o1p    312          132
    o1n    290          132
    ====== ============ ============

    The cell grew from 1290 by 234 um to 1298 by 245 um, for the empty tracks and the joins beside the
    amplifier.

    The wiring is not what halves the crossover of the integrating phase. The same loop bench on the schematic
    of the cell gives 22.2 MHz there and 206 MHz in the holding phase at tt (signoff sim of b6dcb1e's
    int1_loop, schematic), and the cut above raised the extracted figures only from 11.0 to 12.5 MHz and from
    53 to 74 MHz. In the integrating phase the switched top plates of every connected input array join the
    summing node. With their tracks over the controls they carried 169 to 180 fF each (ca1p_top, cbp_top,
    cb1p_top, signoff run of a54ef45), and under the controls 92 to 111 fF (d7e744c), which raised the
    integrating crossover from 11.9 to 12.3 MHz at tt. The kick top plates (204 fF) and the segments (200 to
    260 fF each) have lanes in the grid and are left as they are. The settling rows must be run on the
    extracted netlist before it replaces the schematic.

Amplifier nodes loaded by their stubs
    Every net of the amplifier had its track above the controls, so each stub crossed them and ran beside the
    stubs of the neighbouring strips for 50 um or more. The extracted folding node foldp carried 343 fF, pairp
    221 fF, srcp 401 fF and tail 999 fF (signoff run of b6dcb1e, extracted). The nets that only the amplifier
    uses now have their tracks under the controls, next to the row, and read 152, 96, 185 and 478 fF (signoff
    run of d7e744c, extracted). The margin of the holding phase rose by 3.5 to 3.8 degrees at each corner
    (a54ef45).

Lane drop beside a device stub
    An empty lane after each summing node's and network output's lane in every column cut the coupling between
    vgp and vgn from 63 to 47 fF and between x1p and x1n from 51 to 40 fF, but the first draft failed both DRC
    decks with 3 metal-2 spacing errors in KLayout and 18 in Magic (signoff run of the draft after d7e744c). The
    input quad and the reset switches reach the grid tracks at the top of the bus, so their stubs share their
    height with the metal-2 drops of the bottom-plate lanes, and the shifted lanes put one drop 0.29 um from
    such a stub. A bottom-plate lane now skips every position within 0.6 um of these stubs, and the script stops
    when a column has more lanes than its width holds. fd3fbf2 passes both decks.

Extracted arrays
~~~~~~~~~~~~~~~~

The table compares each array of the p side in the extracted netlist (signoff run of f27af02, capacitance
only) with the schematic. The n side's unit arrays agree with the p side's within 0.1% and its trim bits
within 1.5%. Every unit adds about 2.8 fF of wiring between its own plates, 5.5 to 6.2% of a 50 fF unit, so
the ratios of the unit arrays hold within 0.45% of Ci1, and the single-unit b1 segments within 0.7%. The trim
units add 0.5 to 0.9 fF each, so the trim steps stay close to binary (bit 0 is 5.9 fF and bit 4 is 87.8 fF,
or 5.5 fF a step). Ci1 with the trim at code 16 grows 5.7%, as the whole B array does, so the nominal gB at
pi/3 moves by less than 0.1%.

=============== ===== ================ ================ ====================
Array           Units Schematic (fF)   Extracted (fF)   Ratio to Ci1 (%)
=============== ===== ================ ================ ====================
Ci1             27    1350.0           1424.0           0.00
kick            10    500.0            528.3            0.18
a1 segment 1    7     350.0            370.2            0.27
a1 segment 2    2     100.0            105.7            0.21
B segment 1     14    700.0            739.0            0.09
B segment 2     9     450.0            476.7            0.43
B segment 3     6     300.0            316.7            0.07
B segment 4     10    500.0            528.2            0.14
b1 segment 1    1     50.0             53.1             0.67
b1 segment 2    1     50.0             53.1             0.67
b1 segment 3    1     50.0             53.1             0.71
trim bit 0      1     5.0              5.9              12.64
trim bit 1      2     10.0             11.5             9.35
trim bit 2      4     20.0             22.3             5.80
trim bit 3      8     39.9             44.5             5.51
trim bit 4      16    79.9             87.8             4.18
=============== ===== ================ ================ ====================

Each extracted figure is the units' model capacitance plus the wiring between the array's own top and bottom
nets. The ratio column gives the change of each array against Ci1 from the schematic's ratio.

Loop of the extracted first integrator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The amplifier's loop in its extracted network keeps its least margin in the holding phase with the
differential loop (signoff run of fd3fbf2, extracted, with the schematic bias and second integrator as load).
The figures in parentheses are those of 102d4ae, the resized amplifier in the earlier layout.

========== ================ ==================== ==========================
Corner     Margin (deg)     Crossover (MHz)      Integrating crossover (MHz)
========== ================ ==================== ==========================
tt         79.47 (78.51)    73.5 (53.1)          12.5 (11.0)
ss_cold    81.04 (80.31)    68.0 (48.5)          10.3 (9.2)
ff_hot     78.66 (78.20)    79.1 (57.0)          14.7 (12.8)
========== ================ ==================== ==========================

The same bench on the schematic of the cell gives 68.23 degrees at 206 MHz there, and 22.2 MHz in the
integrating phase, at tt (signoff sim of b6dcb1e's int1_loop, schematic).

Crossings of the ranges
-----------------------

Amplifier gain at the swing limit where the corners cross (open)
    ``make crossings`` runs every block testbench at four crossings that the three corners leave out, and judges
    each figure against the block budgets of the plan: ss at -20 C and 1.89 V, ff at 85 C and 1.71 V, ss at
    -20 C and 1.71 V with resistors and capacitors low, and ff at 85 C and 1.89 V with them high. Every block
    works at every crossing. The comparator decides every step right within 1.12 ns, the clock gaps lie between
    4.28 and 5.99 ns, the bias starts, each switch settles with a margin of 2.37 or more, and the amplifiers keep
    71.4 degrees or more and settle to 0.044% or better. The one miss is the amplifiers' gain with the outputs at
    1.35 and 0.45 V, against the 66 dB budget (dB, integrator 1 and 2; ``make crossings`` on the cells of
    e0adc08, schematic, 866 to 1181 s of CPU a crossing):

    ===================== ============= ===================
    Crossing              At 0.9 V      At 1.35 and 0.45 V
    ===================== ============= ===================
    ss, -20 C, 1.89 V     73.3, 71.7    67.1, 67.8
    ff, 85 C, 1.71 V      68.5, 66.6    57.2, 60.0
    ss, passives low      70.9, 68.4    65.9, 65.0
    ff, passives high     70.0, 69.6    55.0, 62.4
    ===================== ============= ===================

    At ff and 85 C the output cascodes' resistance falls while the headroom stays that of 1.71 V, as at the ff_hot
    corner itself (60.3 dB for integrator 1 on the amplifier testbench). The gain at the node swings that the
    modulator really reaches (0.5 V differential peak, 0.25 V a side) is higher, and the tone and notch rows on the
    extracted netlist judge the effect, but the budget is not met. Lower-Vt output cascodes or a longer output
    sink are the next steps. The case stays listed as amplifier_swing_gain.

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

    Attempt 3 ran with the first integrator's earlier wire estimates (8 fF on each summing node, 25 fF on each
    output). With the loads extracted from its layout (412 and 425 fF on the summing nodes, 347 to 350 fF on
    the outputs, 132 fF on the amplifier outputs) the same bench read 61.3 and 63.7 dB at pi/8 and 51.4 and
    49.9 dB at pi/3 for samples 1 and 2 at tt, 55.9 to 61.5 dB at ss_cold, and 56.5 and 70.9 dB at pi/8 and
    46.6 and 49.5 dB at pi/3 at ff_hot (CI-7e7b6ca, schematic with extracted loads), so the row is open again. The worst run, ff_hot pi/3 sample 1, was split
    into supply domains, each rippled alone with the rest on a quiet vdd (scratch runs of the CI-7e7b6ca deck,
    schematic with extracted loads, reltol 1e-4, 470 to 525 s of CPU each under load). Of its 57.8 uV of tone
    at x1, integrator 1's amplifier gave 24.0 uV (its capacitor network 2.7 uV more), the bias cell 15.2 uV,
    integrator 2 with the comparator 9.5 uV, the 30 line buffers 5.7 uV and the clock generator 4.2 uV. These
    add nearly in phase (61.3 uV), so the amplifier's offset, which follows its own supply and its bias current
    under mismatch, is now the main path, and reaching 50 dB there needs the tone under 38.9 uV. The limit has
    had its three recorded attempts, so the next one waits until the whole specification is built.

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

Supply rejection lead at the record's tolerance, and a tone read low after 20 cycles
    The psr deck ran its whole lead at reltol 1e-4, 40% of a run, and a run took 600 to 700 s of CPU in CI-7e7b6ca
    against 150 s in the plan. A scratch run of the sel 3 deck with the run-in's nodes saved (tt sample 2 and ff_hot
    sample 1) showed what settles. The operating point leaves the common-mode feedback node of both amplifiers at
    0.04 V (0.15 V at ff_hot) against 0.66 V (0.65 V) in the periodic state, so both amplifiers start with their
    outputs at the rail, and vcm starts at 1.13 V at ff_hot. They recover within about 8 cycles, and then the
    error of the feedback nodes shrinks by about a third each cycle, with vcm, vcmi and the output common modes
    following them. Holding both feedback nodes (.ic) at their settled values from that run at the same clock and
    ripple phase, with a 2-cycle lead, did not give the periodic state: integrator 1 stepped by 17.8 mV at the
    release and the record read 655 uV of tone. The other charges of the circuit were not at their periodic
    values.

    The run-in now runs at reltol 1e-3 up to its last 4 cycles, where a stop condition pauses it, and those 4
    cycles, the release and the record run at reltol 1e-4. A lead at 1e-3 without them read 5.36 uV with no ripple
    at sel 3 sample 2, so they stay. ngspice prints the message of the operating point's first Newton attempt
    ("Too many iterations without convergence") when the run-in pauses, and the run goes on. The deck prints
    ngspice's analysis time after the run-in and at the end.

    These runs also showed that the tone read with ripple had not settled after 20 cycles, while with no ripple it
    had. From 20 to 26 cycles of lead the tone at sel 3 rose from 39.27 to 44.09 uV for tt sample 2 and from 57.76
    to 62.50 uV for ff_hot sample 1, both at reltol 1e-4 all through, so the figures of CI-7e7b6ca show about 1 dB
    more rejection than a settled record reads at these samples. A 32-cycle lead read within 0.6 uV of the
    26-cycle one. The run-in is now 20 cycles and one ripple period (36, 32, 28 and 26 cycles), so integrator 1 is
    released at the same ripple phase as before. With it, signoff sim of 8a19d90 at tt and sel 3 read 50.28 and
    48.95 dB for samples 1 and 2, against 51.4 and 49.9 dB in CI-7e7b6ca, and at sel 0 (a 36-cycle lead) 60.96 and
    63.58 dB against 61.3 and 63.7 dB in 441 and 430 s (signoff sim of 21944a2).

    Device bypass (.options bypass=1) cut a run from 383 to 294 s but moved the tone of tt sample 2 by 5.9 uV, so
    the deck does not use it. The table gives the output tone at x1 and the user CPU time of ngspice
    (/usr/bin/time) for each variant at sel 3, on the schematic with the extracted wiring loads (scratch runs of
    the decks of 6574e40 and 8a19d90, on a machine shared with other runs).

    =============================== ================ ============== ============
    Lead (cycles at 1e-3 + at 1e-4) ff_hot 1 (uV, s) tt 2 (uV, s)   tt 7 (uV, s)
    =============================== ================ ============== ============
    0 + 20 (6574e40)                57.76, 506 (1)   39.27, 546 (1) 39.65, 498
    20 + 0                                           39.56, 383
    20 + 0, bypass                                   33.65, 294
    16 + 4                          58.12, 364
    20 + 4                          61.34, 382       44.18, 367
    0 + 26                          62.50, 498       44.09, 551
    22 + 4 (8a19d90)                62.99, 349       43.68, 375 (2) 44.55, 367
    28 + 4                          62.57, 397       44.23, 382
    22 + 4, record at reltol 2e-4   76.06, 324       47.00, 358
    both feedback nodes held, 0 + 2                  654.96, 325
    =============================== ================ ============== ============

    (1) With 19 nodes saved from time 0. (2) signoff sim of 8a19d90, ngspice's analysis time. Sample 1 of the
    same run read 37.46 uV in 385 s.

    With no ripple (vdd constant) the tone read:

    =============================== ================ ============
    Lead (cycles at 1e-3 + at 1e-4) ff_hot 1 (uV, s) tt 2 (uV, s)
    =============================== ================ ============
    0 + 20 (32a22c9, see above)                      1.3
    20 + 0                                           5.36, 349
    16 + 4                                           5.32, 382
    20 + 4                          0.66, 363        0.57, 373
    22 + 4 (8a19d90)                0.98, 416        0.51, 407
    =============================== ================ ============

    A run of the new deck takes 350 to 420 s of CPU at sel 3 and about 440 s at sel 0, so the 24 psr runs of a CI
    cost about 9,500 s against about 15,600 s in CI-7e7b6ca. The record at reltol 1e-4, 9 to 10 s a cycle, is now
    most of a run. A record at reltol 2e-4 saved only 4 to 7% and moved the tone at ff_hot by 13.1 uV, so the
    record stays at 1e-4, and reaching 150 s needs fewer transistor evaluations a cycle.

Behavioural model
-----------------

The model (maytap/model.py) runs the loop of the plan one cycle at a time. Each transfer takes the realised
capacitor ratios at the corner's capacitor corner and trim code, loses charge to its amplifier's incremental
gain at the output level it is heading for, settles linearly in 115 ns or slews, and clips where the gain falls
below 10. Each cycle adds the sampled kT/C of the input capacitors and the part of the amplifier's output noise
that the input capacitors carry into the state, both as seeded white noise. A supply ripple, when you give one,
adds the first integrator's supply term. The model bench (benches/model.py) takes these parameters from three
small decks at its corner: a DC sweep of both amplifiers in a servo that sets their output level, with the real
bias cell, a step of each integrator through its B or Cg array at sel 3 with its real capacitor arrays and
loads, and .noise and a supply AC run of the ota bench's circuit in the integrating state. It repeats the first
two decks at 27 C and 1.8 V, rings the model's open loop at the four angles with those parameters, and lets the
trim procedure choose the code. It then runs a 2^16-sample record with a -6 dBFS tone in the prime bin nearest
the notch at each angle, and one with a -6 dBFS interferer 100 kHz above the notch added. The noise in every
record is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.
You can run the bench at one corner with ``make model CORNER=ss_cold``.

The block parameters and figures below come from signoff sim of 77fb2dc (schematic, amplifier 1 first). The
output noise is the integrating phase's at sel 3, integrated from 1 kHz to 10 GHz. The supply coupling of the
first integrator reads about 1e-8 V/V at every corner, because the deck without mismatch is symmetric.

========================== ============= ============= =============
Figure                     tt            ss_cold       ff_hot
========================== ============= ============= =============
Gain at 0 V (dB)           71.4, 69.6    71.5, 69.1    69.0, 68.9
Gain at 0.9 V diff (dB)    64.2, 65.3    67.0, 65.9    49.9, 59.8
Swing (V diff)             1.46, 1.47    1.37, 1.42    1.41, 1.42
Time constant (ns)         12.7, 8.9     16.2, 12.1    10.3, 6.7
Slew (V/us)                81, 248       90, 260       71, 233
Output noise (uV rms)      327, 252      292, 232      394, 297
Ring at trim, sel 0 to 3   -0.03..-0.06% -0.29..-0.34% +0.19..+0.21%
Trim code                  16            14            17
SNDR by sel (dB)           61.5, 63.4,   62.0, 63.3,   62.7, 63.1,
                           55.7, 62.3    54.5, 61.2    55.1, 60.7
sndr_db (dB)               55.72         54.54         55.10
interferer_rise_db (dB)    3.41          3.27          1.91
CPU time (s)               36.5          82.9          55.4
========================== ============= ============= =============

The CPU time is the user time of signoff sim, bench and tool together. The slew figures are the steepest slope of a 0.9 V step, which mostly settles linearly, so the true slew rate
is at least that. The swing is where the incremental gain falls to 10. The noise rise swings between -6.4 and
+3.4 dB over the angles, because the in-band noise of the one-bit loop is mostly its own tones, which a second
tone moves. The stretch row reads it as printed. The records use seed 1. Over seeds 1 to 6 with the tt block
parameters, the noise rise at sel 1 spreads from 2.1 to 3.4 dB and the SNDR at sel 2 from 54.2 to 56.5 dB
(scratch run of the model on the block decks of 77fb2dc), so both stretch rows sit near their limits.

Noise deck without the quantizer
    The first model run stopped in its noise deck with "unknown subckt" for maytap_comp (signoff sim of
    the bench's first draft, tt). The ota bench's circuit loads integrator 2 with the comparator, so the model
    bench lists maytap_comp among its cells.

Noise analysis without an AC input
    .noise then aborted with "Noise input source vinput has no AC value". The bench gives the input of the ota
    circuit an AC value for .noise and sets it to zero for the supply run.

Amplifier noise taken whole into the state
    The first records added the whole integrated output noise of the integrating phase to the state each cycle.
    The output carries the summing node's noise times Cs/Cf, but what stays on Cf when the phase ends is the
    charge that the input capacitors take away, Cin/Cf times that noise. The model now keeps (Cin/Cs)^2 of the
    output noise power, 0.10 to 0.25 over the angles, and sndr_db at tt moved from 56.07 to 55.72 dB, with
    sel 3 from 61.02 to 62.34 dB (signoff sim of 2e98bac and 77fb2dc, tt).

Model fault that moved the figure too little
    The first candidate faults for the model row left sndr_db above 48 dB at tt. The loop loses its 48 dB only
    when both gains fall near 45 dB: scaling the ss_cold gain curves of 2e98bac down by 20 dB gave 49.7 dB at sel 2,
    and by 30 dB gave 38.9 dB (scratch runs of the model). The fault short_cascode_resistor draws RCK 1.7 um long instead of 17 um,
    which takes both gains to 47.0 and 45.2 dB and sndr_db to 45.72 dB at tt (signoff sim of 77fb2dc in a
    patched copy) and 44.59 dB at ff_hot (the same on 78665f1). The ota, int1_loop and startup benches run cleanly
    with it at tt (73.8 and 72.0 degrees, started).

    =========================== ======================= ================
    Patch (scratch copy, tt)    Gains at 0 V (dB)       sndr_db (dB)
    =========================== ======================= ================
    MNC 30 um wide              58.5, 49.3              52.44
    MNC low-Vt                  63.4, 54.8              53.79
    MPC 25 um wide              62.9, 62.6              54.05
    MPC low-Vt                  75.2, 76.3              56.70
    RCK 1.7 um long             47.0, 45.2              45.72
    =========================== ======================= ================

    MPC low-Vt keeps its gain at 0 V but loses it at 0.9 V (46.7 dB), where the records do not go. Every
    candidate but the last ran on 2e98bac's noise model.

=================================================== ============
Run (model bench unless named)                      CPU time
=================================================== ============
tt, final (signoff sim of 77fb2dc)                  36.5 s
ss_cold, final                                      82.9 s
ff_hot, final                                       55.4 s
tt, short_cascode_resistor (77fb2dc)                30.9 s
ff_hot, short_cascode_resistor (78665f1)            53.2 s
tt, each other fault candidate                      34 to 77 s
ota bench, short_cascode_resistor, tt               31.7 s
startup bench, short_cascode_resistor, tt           3.1 s
int1_loop bench, short_cascode_resistor, tt         14.9 s
gain deck alone, tt / ss_cold / ff_hot              12.5 / 35.6 / 12.8 s
settle deck alone                                   6.7 to 8.0 s
noise deck alone                                    8.1 to 10.7 s
2^16-sample record in Python, one angle             0.4 to 0.6 s
=================================================== ============

Control logic
-------------

Clear released for one cycle after the reset
    After a reset with the ringdown pin high, int_reset fell for one cycle before the first clear, so both
    integrators ran one cycle with the loop closed, and at ff_hot and xtrtol 7 the comparator decided that
    cycle's 131 mV input wrong (see the entry on the ringdown transient's CPU). The falling-edge output registers
    leave reset half a cycle before the pin registers take their first values, and in that half cycle the clear
    decoded the ringdown pin's register at its reset value. A flag register beside the pin registers now holds
    the clear until the pins have been registered, so the clear holds from the reset on, whatever the ringdown
    pin. In closed-loop operation the integrators leave reset one cycle later than before. The logic testbench
    (``make logic``) reported 194 failures on the RTL of 385c051, each int_reset low in the cycle after a
    release, and none on b3d4812. The ringdown deck's breakpoints across that cycle's decision are gone. The
    four-angle ringdown at tt then cleared, kicked once and held the loop open at every angle, with all 113
    decisions right, code 16, a notch error of 0.082% and a model error of 0.011%, in 583 s of CPU for the
    transient (signoff sim of a0c2495, schematic with the extracted wiring loads), against 0.084%, 0.011% and
    605 s on 4e16fcd.

Segment enables decoded after their register
    The enables and the trim word must settle before phase 1 switches turn on, so the flow's constraints
    (flow/maytap_ctrl.sdc) bound them at 3 ns from the rising edge, inside the least non-overlap gap of 3.59 ns
    at ff_hot. The enables were decoded from the registered angle and passed the decoder and a port buffer after
    the flip-flop. At the slow library corner (ss, 100 C, 1.60 V, 5% derate, 0.5 ns of clock uncertainty) they
    missed by 0.145 ns before the flow's repair and by 0.128 ns after it (``make flow`` on the netlist of
    b3d4812). The enables are now decoded from the sel pins into flip-flops of their own, four more after Yosys
    merges the equal ones, and ``make logic-match`` gives the same 320 half cycles as before. The constraints
    now take 0.25 ns of clock uncertainty. With it, the routed block of a0c2495 (OpenSTA on the flow's RCX
    parasitics) reads:

    ======== ============ =========== ==========================================
    Corner   Setup slack  Hold slack  Worst endpoints
    ======== ============ =========== ==========================================
    slow     0.243 ns     0.878 ns    trim_q[4] and the enables, 2.51 ns of 2.75
    fast     2.001 ns     0.104 ns    hold of a sequencer state register
    ======== ============ =========== ==========================================

    The slow library corner lies beyond the specification's range (1.60 V against 1.71 V, 100 C against 85 C),
    and at the slow process corner the clock generator's least gap is 5.17 ns (ss_cold), so the 3 ns bound is
    stricter than the circuit needs there. Detailed routing, check_antennas and the kit's KLayout deck found no
    violation. The flow took 170 s of user and 14 s of system CPU on one thread, and 151 s and 13 s in signoff
    sim of 94f0b5d, which met all three flow rows. A first version of the script ran ``make finish`` and
    ``make drc`` apart, and the second make ran every step again, because the flow copies the netlist with its
    old date, so the script now runs both targets in one make.

Trim estimators
---------------

The trim procedure estimates the notch of each angle from a bitstream capture, either from the crossings of an
open-loop ring or from the noise minimum of a closed-loop capture with a -20 dBFS tone at the prime bin nearest
0.96 of the notch. The figures below come from the trim tests of 8547a45 (pytest, on streams of the model's
loop with gB shifted by -1.3% and +0.7%).

============================ ===================================== ========================================
Estimator and angle          Error reached                         Test
============================ ===================================== ========================================
Ring crossings, every angle  0.0014% at worst, bound 0.024%        test_ring_frequency_of_shifted_loops
Ring near the nominal notch  0.79 of the bound at worst            test_ring_precision_is_one_sample_over_the_span
Noise minimum, pi/8 to pi/4  0.015% at the stimulus's tone,        test_noise_minimum_of_shifted_loops,
                             0.040% over three tone placements     test_noise_minimum_over_tone_placements
Noise minimum, pi/3          0.141% at the stimulus's tone,        the same two
                             0.692% over three tone placements
============================ ===================================== ========================================

A crossing is known to one sample, so the ring estimate is within one sample over the span of the crossings.
That bound is reached when the ring lies close to a simple fraction of the sample rate, as every nominal notch
does. A precision of 0.05% therefore needs 2000 samples of ring, which is 125 periods at pi/8 but 333 at pi/3,
and the 4096-sample captures of the tests give 0.024%. With both estimates the chosen code removed a gB error of
-1.3% and +0.7% to within 0.14% of every notch (test_both_estimators_give_the_trim_code). The ring estimate
also held within its bound on a ring that decays to 1.7 times the comparator offset
(test_decaying_ring_with_comparator_offset).

Noise minimum pulled by the loop's spurs
    The first fit of the NTF shape, with the tone and its image about the notch left out, was up to 0.08% off
    at pi/6 and pi/4 for some tone placements, because the one-bit loop's spurs dominate the likelihood where
    the NTF is small (scratch runs on the model of 385c051). The fit now also leaves out every bin more than 20
    times the running median, with its main lobe. With the tone at 1.06 of the nominal notch this took the error
    at pi/6 from 0.081% to 0.015%, and with the tone at 1.10 the error at pi/4 stayed at 0.079%.

Noise minimum at pi/3 held near fs/6
    At pi/3 the bitstream holds a second minimum at fs/6, the nominal notch, besides the one at the shifted
    notch. With gB 1.3% low and the tone at 1.06 of the nominal notch, the spectrum averaged over 8 bins read
    -46.0 dB at the notch and -45.6 dB at fs/6. With the tone at 1.10 its image showed at fs/3 minus the tone,
    which points to a fold about fs/6 by the loop's own tones. Input dither of 1e-3 full scale rms made it
    worse, and the minimum then sat at fs/6 whatever the gB error. A tilt in the noise level and a folded copy of
    the NTF in the fit did not remove the error (scratch runs on the model of 385c051). The stimulus keeps the
    tone at 0.96 of the notch, where the tests measured 0.14% at worst and a scratch run of d994a27's estimator
    over seven gB errors from -1.3% to +1.0% gave 0.18%, and the ringdown stays the primary method. Note that at
    other placements a capture can pass every check of the estimator and still be 0.69% off.

Model against the transistors
-----------------------------

The tone rows and model_agreement compare the transistors with the model that the model bench runs, at the
block parameters of their own corner. A bench gets those parameters from ``corner_blocks`` in benches/model.py,
which runs the gain and settling decks in the bench's folder through the header and netlist that the bench was
given. Neither comparison adds noise, because the transient holds none, so the noise deck is left out. When
the netlist lacks unit capacitor cells that the decks instance, they are taken from the design's unit netlist.
The model bench itself prints the same lines as before at tt (signoff sim of 38697c4 and d16576f).

The tone post takes its models from the top of its run's deck, since signoff writes no header for a post. The
model then runs the deck's trim code from cycle 8, where the transistor integrators leave their clear (the reset
is released 6.25 cycles in, and the two-stage synchroniser and the falling-edge clear follow). Each cycle takes
the tone at its falling clock edge, and the record is the same 256 decisions that bs carries, those of cycles
31 to 286, because bs is registered one edge after the comparator decides. The ringdown bench rings the model's
open resonator at the trimmed code with the corner's blocks and fits as many samples as it fits on the
transistors. This replaces the notch of the capacitor ratios scaled by each amplifier's loop gain.

The figures below are the posts and the ringdown's model side rerun on copies of the run folders of
CI-72a9fd5 (schematic of the first integrator with its extracted wiring loads), with the code of b4ecd89.
The model before is the ideal loop from 1024 cycles of lead-in for the tone, and the loop-gain path
for the ring.

============== ========== ================ ================ ================= =================
Tone run       tone_db    Model before     Model now        Error before (dB) Error now (dB)
============== ========== ================ ================ ================= =================
tt, sel 0      -6.0791    -6.0010          -5.9415          0.0781            0.1376
tt, sel 3      -5.8555    -5.6757          -5.6914          0.1797            0.1641
ss_cold, sel 0 -6.1952    -5.8946          -5.9750          0.3005            0.2202
ff_hot, sel 3  -5.6566    -5.8952          -5.6831          0.2386            0.0265
============== ========== ================ ================ ================= =================

Most of the change comes from the timing, not the blocks. The ideal loop with the same timing reads -5.942,
-5.698, -5.991 and -5.669 dB, within 0.02 dB of the model with the blocks. A 256-sample record holds the
loop's own quantization noise in the tone bin, and the model's bits part from the transistors' within the first
ten cycles of the record. A start with x2 at zero in the first transfer instead of -b2 moved the model's figure
by up to 0.2 dB (scratch runs of the model on the same blocks), so the rows sit well inside their 1 dB.

============== ===================== ===================== ==========================
Ringdown run   Loop-gain path (%)    Model (%)             Capacitor ratios alone (%)
============== ===================== ===================== ==========================
tt             0.0114                0.0198                0.0880
ss_cold        0.1672                0.1430                0.2558
ff_hot         0.0177                0.0139                0.0919
tt, sample 1   0.0108                0.0164                0.0913
============== ===================== ===================== ==========================

Neither path is clearly the more exact one, so the bench now prints the model's figure alone. The loop-gain
path measures T in the ringdown switch state, with every switch junction on the summing node, but it scales
gB alone and ignores settling and the level of the ring. The model holds both, but between transfers its
integrator keeps (1 + 1/A) of its state, as if the feedback capacitor were alone on the summing node, while the
kick capacitor, the trim capacitors that are off and 418 fF of wiring stay on it. Keeping them in the hold
moved the model's rings by only -0.005 to -0.008% (scratch run). Integrator 2's loop gain in the model is 8 to
9% above the loop-gain deck's, which points at capacitance on its summing node that the model leaves out,
such as the switches' junctions.

At ss_cold both paths are 0.14 to 0.17% off at sel 3 and within 0.04% at sel 0, and the capacitor ratios alone
show the same spread over the angles, so what lowers the transistor ring at the high angles there is outside
the amplifier parameters. It is not found yet. Note that at ss_cold the model's ring moves by about 0.08% at
every angle for each 15 ns less transfer time, and the model takes 115 ns at every corner.

Model notch against the extracted first integrator (open)
    The whole ringdown bench on the extracted first integrator (signoff sim of b4ecd89, tt, no samples) rang
    at -0.27, -0.19, -0.25 and -0.34% from the notches at code 16, took code 15, and then rang at 249699.5,
    333165.6, 499293.7 and 664896.7 Hz. The model at code 15 rings at 250366.3, 333836.6, 500667.6 and
    667527.2 Hz, so model_error_pct reads 0.3956% against the specification's 0.25%, worst at sel 3. The
    schematic with its extracted wiring loads rang within 0.09% of the capacitor ratios at tt (table above), so
    the extra 0.25 to 0.3% comes from what the extraction adds to the arrays and their wiring, which the model's
    drawn unit counts leave out. The old loop-gain path shares those counts, so it would read the same, and its
    deck would have stopped on maytap_capnet1, which this netlist lacks. The run needed the extraction of
    38697c4 with its one floating metal-1 node (m1_n35456_57#, tied to vss by two capacitors only) taken out by
    hand, because the operating point found the matrix singular there.

Block decks without the first integrator's units
    The ringdown's netlist with the extracted first integrator (signoff sim of 9ac9328, tt) holds capnet2's
    units only, because the extracted cell is flat and no capnet1 is listed, so the settling deck would have
    stopped on maytap_ci1. ``corner_blocks`` now writes the unit cells that the netlist lacks into
    block_units.spice beside the decks, from build/design/maytap_units.spice, the same cells the model bench
    gets with capnet1. The block figures at tt are the same either way.

=================================================== ============
Run                                                 CPU time
=================================================== ============
model bench, tt (9ac9328, 38697c4, d16576f)         37.1, 25.2, 28.0 s
gain and settling decks, tt                         16.2 to 22.2 s
gain and settling decks, ss_cold                    39.4 to 48.8 s
gain and settling decks, ff_hot                     20.8 to 22.7 s
tone post, tt (blocks, model, logic supply run)     30.7 to 39.8 s
tone post, ss_cold                                  59.2 to 63.9 s
tone post, ff_hot                                   36.0 to 40.8 s
ringdown model side on saved rings, tt              19.7 to 24.9 s
ringdown model side on saved rings, ss_cold         41.8 to 48.1 s
ringdown model side on saved rings, ff_hot          20.1 to 20.9 s
ringdown bench, tt, extracted (b4ecd89)             1269.7 s
=================================================== ============

Datasheet
---------

Long record refused a parameter that its deck does not define
    ``make long-spectrum`` first set the record length and tone bin of the design's parameter file (tone_record
    and tone_bin0) through signoff sim's --at, and signoff refused the run: "the deck of bench long_spectrum never
    uses {tone_bin0}" (make long-spectrum SEL=0 CYCLES=48 on c731495). signoff sets only the parameters that a
    deck defines itself. The target now sets the tone deck's own record_stop and tone_freq, and refuses a record
    whose largest bin near the notch is not the tone's. It runs under a configuration of its own, written into
    build/long_spectrum, which includes signoff/maytap.toml and adds the tone deck without its post, because that
    post refuses any record but 256 cycles. A 48-cycle record at tt and sel 0 then decided all 48 inputs right
    and held each, read a node peak of 0.438 V, and took 644 s of analysis time for 80.5 cycles on the extracted
    first integrator, about 8 s a cycle (make long-spectrum on c731495 with the change above, on a machine shared
    with other runs), so a 1,024-cycle record needs about 8,500 s of CPU.
