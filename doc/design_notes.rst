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

Comparator and clock generator
------------------------------

Comparator decisions that depended on the last one
    With the NAND latch straight on the StrongARM outputs, the latch state changed the load on the two nodes and
    1 mV was decided wrong after a decision of the other sign. Two inverters on each output give both nodes the
    same load in every state.

Control levels changing within a phase
    open, kick and cross change just after the rising clock edge, while p2d is still high, which would overlap dk
    and dkz. They are held in latches that are transparent only in the gap before phase 1.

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
    The decks now limit the step to 10 ns, relax the truncation-error factor (trtol 20, chgtol 1e-13) and use KLU,
    which brought the cost to about 3 s a cycle. The supply rejection deck keeps reltol 1e-5, because its tone is
    tens of microvolts.

Every transient ran twice
    In batch mode ngspice runs the deck's analysis again after a control section that ran it, so each whole-
    modulator deck cost twice its transient. Every control section now ends with quit.

Device bypass flipped a latch
    With ngspice's device bypass on, the latch that holds open inside the clock generator lost its state for two
    cycles in a ringdown, and both DACs and the input switch ran with the loop meant to be open. Without bypass
    the same deck holds open in every cycle. No deck uses bypass.
