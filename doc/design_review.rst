Design review
=============

The plan was reviewed before any circuit work by reviewers who saw only the requirements and the plan. Each
finding below gives a failing case, how serious it is, the change that was made, and the test or run that
covers it now. A second review of the plan added the cases R13 to R15, and a review of the first circuit and
the revised plan added R16 to R25.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the poles at the zero angle and an NTF peak of 1.5, g·b1 changes sign between pi/6 and pi/4. A DAC
       that switches only the size of b1 puts the pi/3 poles at 0.46 pi, with a peak near 2 and 1.6 times the
       integrator 1 swing.
     - serious
     - b1 is signed. The control logic sets dac_cross at sel 2 and 3, and the clock generator swaps the integrator
       1 DAC gates.
     - modulator bench at sel 0 and 3 (node_swing rows); ringdown at all four angles
   * - R2
     - With one g for all angles, the four B arrays need 46 to 302 units to keep the realised gB errors within a
       0.1% spread, because a single trim code removes only their common part.
     - serious
     - g and b2 switch with sel. The design script searches Ci1, Ci2 and the (Cg, CB) pairs jointly and keeps the
       spread at 0.043% with Ci1 = 27 and Ci2 = 45 units.
     - tests/test_design.py (spread under 0.1%); notch_error rows
   * - R3
     - A phase margin measured only while integrating misses the hold state, where the feedback factor rises to
       about 0.9 and the load falls, so the crossover moves up against the folding pole.
     - serious
     - The ota bench breaks the loop of each amplifier in its own integrator in every switch state and reports
       the least margin.
     - ota_phase_margin at every corner
   * - R4
     - An open-loop integrator with an idle DAC ramps by about 1.5 Vos a cycle and clips within a long record, and
       a 50 dB supply tone is about 50 uV, below the default tolerance.
     - serious
     - The psr bench clears integrator 1 just before a 48-cycle record, fits the tone with a constant, a ramp and a
       square term, fails outside +-0.3 V and runs at reltol 1e-5. Integrator 2 is held cleared, so the resonator
       loop is open.
     - supply_rejection rows; tests/test_measure.py (tone on a ramp)
   * - R5
     - -6 dBFS had two definitions 2.1 dB apart.
     - moderate
     - One definition in maytap/design.py: 0 dBFS is a 0.9 V differential peak sine and amplitude 1 in the
       bitstream.
     - tests/test_design.py (dBFS conversion); tone rows
   * - R6
     - After the ringdown clear, x2 is exactly zero in a symmetric deck, so a kick gated by the comparator may
       never come.
     - serious
     - The kick has its own capacitor, driven by the sequencer through dk on delayed phase 2, outside the
       decision-valid gate.
     - ringdown bench at tt
   * - R7
     - Scaled to 0.6 V for one tone, a -6 dBFS interferer 100 kHz from the notch lifts integrator 1 near 1 V.
     - moderate
     - One tone at the notch is scaled to 0.42 V and every drawn angle stays under 0.46 V in the ideal model.
     - node_swing rows; interferer row (model, not built yet)
   * - R8
     - With a quiet input the loop falls into short limit cycles, and a parabola fit to the noise minimum was up
       to 1.6% off.
     - moderate
     - The ringdown is the primary trim method. The noise-minimum estimate is not built yet.
     - listed as pending
   * - R9
     - Top-plate switches at 0.9 V keep too little overdrive at ss, -20 C and 1.71 V.
     - moderate
     - Top plates and virtual grounds sit at vcmi (about 0.55 V) on NMOS switches, and bottom plates use low-Vt
       transmission gates.
     - notch_error at ss_cold
   * - R10
     - A trim step built from 50 fF units would need Ci1 of about 250 units.
     - moderate
     - Ct is a dedicated 5 fF capacitor, 0.37% of Ci1, so one code moves the notch by about 0.2%.
     - tests/test_design.py (trim table); notch_error rows
   * - R11
     - Tone placements within a few kHz of the notch give as little as 51 dB at pi/4 in the ideal loop.
     - moderate
     - The sndr row uses the coherent bin nearest the notch with a prime cycle count.
     - sndr row (model, not built yet)
   * - R12
     - The CI time was not budgeted.
     - moderate
     - One transient rings all four angles and the psr record is 48 cycles. The transient decks run with KLU and
       without device bypass, which corrupted a latch (see the design notes).
     - CI wall time, recorded in the closing note of each landing
   * - R13
     - The notch rows could pass on schematics alone: 40 fF of layout coupling across the B array would move the
       notches at sel 1 and sel 3 by 2.3% and 1.2%, beyond what one common code can correct.
     - serious
     - The first integrator is drawn (layout/maytap_int1.tcl) and has its own configuration of kind analog (DRC,
       LVS, extraction). Every whole-modulator bench simulates its extracted netlist with the schematic second
       integrator, and the ringdown bench refuses a netlist whose maytap_int1 is not extracted.
     - signoff/maytap_int1.toml; the notch rows; tests/test_benches.py (schematic first integrator refused)
   * - R14
     - A started figure relative to the bias's own settled value reads 1 for a beta multiplier resting at zero
       current.
     - serious
     - The startup bench compares the final current of both ramps with an absolute window around the design current
       of the corner, set in maytap/design.py, and a planted fault that removes the start-up device must read 0.
     - bias_startup rows; fault dead_startup
   * - R15
     - In ringdown mode the input still fed the resonator, so an excitation tone near the notch could swamp the
       kick and the trim would lock onto the tone.
     - serious
     - With the loop open the clock generator holds the a1 sampling switches on vcm; the capacitors keep switching so
       the load is unchanged. One ringdown runs with a -6 dBFS tone on the input, 2% above the sel 0 notch.
     - ringdown_input_tone row
   * - R16
     - Without mismatch the psr deck is exactly symmetric, so supply_rejection read 168 to 185 dB at every corner
       whatever the circuit did, and only the typical mismatch row could fail.
     - serious
     - supply_rejection runs two fixed-seed mismatch samples at each of the three corners.
     - supply_rejection at tt, ss_cold and ff_hot, two samples at sel 0 and 3
   * - R17
     - In the psr bench the enables, trim, clear, open, kick and decision lines were ideal sources at a quiet vdd
       while vdd carried 50 mV. On chip each buffer rides on vdd, and every enabled switch couples ripple into a
       top plate, which mismatch turns differential.
     - serious
     - Every control line of the psr bench leaves its own kit buffer on the rippled supply, and the comparator
       is in place.
     - supply_rejection and supply_rejection_mismatch (benches/psr.sp)
   * - R18
     - A 24-cycle tone record at trtol 20 decided three of 23 comparator inputs wrong, one at +31 mV, and the
       ringdown took double kicks at clock edges. The tone rows still passed, because a few wrong decisions move
       the tone bin by less than 1 dB.
     - serious
     - The simulator options are chosen by a recorded comparison with trtol 1, breakpoints resolve each decision,
       and the tone and ringdown benches check the sequence and every decision against the sign of x2 and refuse
       a bad record.
     - tone and ringdown rows; tests/test_benches.py (decision, sequence and garbled-record cases); the comparison with trtol 1 in the design notes
   * - R19
     - The first whole CI took 45,068 CPU seconds, 6,628 s on 8 cores against a 7,200 s limit, before the notch
       rows or the extracted first integrator had run.
     - serious
     - The logic runs in Icarus behind its kit buffers, the rings are shorter, the psr record is shorter, and
       every bench has a CPU budget (21,600 s in all, aiming at 14,400).
     - the CPU tables of the design notes (35,976 s in CI-7e7b6ca, 28,772 s in CI-72a9fd5); ci_cpu_budget in signoff/pending while the whole run is over 21,600 s
   * - R20
     - A flat extracted first integrator joined the amplifier outputs and the network outputs in one net, so no
       bench could break the amplifier's loop in it. Read alone, without the second integrator's sampling
       capacitors, its crossover would also read high.
     - serious
     - The amplifier outputs (o1p, o1n) and the network outputs (x1p, x1n) are separate ports of maytap_int1 and
       join in maytap. int1_loop breaks the loop there, with the real bias and the schematic second integrator as
       load.
     - int1_phase_margin (signoff/maytap_int1.toml, extracted)
   * - R21
     - model_agreement compared the transistors with the capacitor ratios alone, as if both amplifiers had
       infinite gain.
     - moderate
     - The ringdown bench measures each integrator's loop gain at 1 kHz in the ringdown switch state at its own
       corner (benches/loop_gain.py), which holds the amplifier gain and every summing-node capacitance, and the
       model scales gB by T/(1 + T) of each integrator.
     - model_agreement at every corner; tests/test_design.py (notch against loop gain); tests/test_loop_gain.py
   * - R22
     - The tone rows compared the transistors with the ideal loop, and with the logic in Icarus power_mw would
       miss the logic's own supply current.
     - moderate
     - power_mw adds the logic's supply charge per cycle from a transistor run of its gate netlist at the same
       corner. The tone comparison against the model at the corner's block parameters comes with the full model.
     - power (tone bench with the logic's supply run); the model side stands in signoff/pending (model)
   * - R23
     - With its outputs at 1.35 and 0.45 V at ss, -20 C and 1.71 V the first amplifier had 62.8 dB of gain
       against the 66 dB budget.
     - moderate
     - The PMOS output cascodes are 400/1.5 and the cascode biases were rebalanced for 1.71 V. At ss, -20 C and 1.71 V the first amplifier keeps 66.4 dB at 1.35 and 0.45 V out, but 64.4 dB at tt and 60.3 dB at ff_hot, which stays open.
     - amplifier testbench at tt, ss_cold and ff_hot (design notes); amplifier_swing_gain in signoff/pending
   * - R24
     - The startup bench loaded the bias with a single regular-Vt device instead of the amplifiers' bias diodes,
       and judged ib1 alone.
     - moderate
     - Each output is loaded by the amplifier's own bias diode (low-Vt, W/L 20/1, four fingers), and ib1, ib2,
       vcm and vcmi after both ramps are judged against windows set in maytap/design.py.
     - bias_startup at every corner; tests/test_startup.py; fault dead_startup
   * - R25
     - The kit cells run as transistors carried no junction areas, so their edges were faster than silicon where
       the clock generator's windows are narrow. The review table also named rows that had given no figure.
     - moderate
     - syn/kit_cells.py writes every kit cell that a bench runs as transistors with junction areas from each device's width, and signoff takes the buffer and flip-flop from it. Rows named in this table are only those that gave a figure.
     - every whole-modulator bench; tests/test_kit_cells.py
