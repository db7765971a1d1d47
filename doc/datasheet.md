# MAYTAP datasheet

MAYTAP is a second-order, fully differential switched-capacitor bandpass delta-sigma modulator, delivered as a
hard macro in SKY130 for a wearable bioimpedance chip. It samples at 4 MHz and returns a one-bit stream. Its
quantization noise has a notch that you place on the electrode excitation frequency with two select pins, at
250.0, 333.3, 500.0 or 666.7 kHz. A 5-bit trim word, found once at production test, corrects the notch to
within 0.5% at every angle on the first integrator's schematic; on its drawn layout the trimmed notch at pi/3
fails 0.5% at ss_cold and ff_hot (see signoff/pending, ringdown_extracted).

The loop filter is a lossless discrete integrator resonator. Integrator 1 integrates in phase 2 and integrator 2
in phase 1, so the zeros of the noise transfer function lie on the unit circle at 2 - gB = 2cos(theta) for any
gB. The poles sit at the angle of the zeros with a radius that gives an out-of-band gain of 1.5. The select pins
switch every loop coefficient together, and the trim array in parallel with the integrating capacitor of
integrator 1 scales gB by the same factor at every angle, so one code serves all four notches.

A ringdown test mode opens the loop, clears both integrators, kicks integrator 1 once and lets the resonator
ring at its notch frequency. The bitstream then toggles at the notch frequency, so you can measure the notch on a
tester without taking a spectrum. The trim procedure below uses this mode.

Full scale (0 dBFS) is a sine of 0.9 V differential peak at the input, which gives a sine of amplitude 1 in the
±1 bitstream. A tone of -6 dBFS is therefore 0.45 V differential peak.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| inp, inn | in | 0.9 V common mode | differential input; 0 dBFS is a 0.9 V differential peak sine |
| refp, refn | in | 1.35 V, 0.45 V | reference, 0.9 V differential, defines full scale |
| clk | in | 0 to vdd | 4 MHz sampling clock |
| sel_1, sel_0 | in | logic | notch angle, registered on the rising clock edge (see the notch table) |
| trim_4 .. trim_0 | in | logic | notch trim code, binary, 16 nominal, registered on the rising clock edge |
| ringdown | in | logic | open-loop ringdown mode when high |
| rst_n | in | logic | reset, low active; both integrators are held at zero |
| bs | out | logic | bitstream, registered on the rising clock edge |
| vdd, vss | supply | 1.71 to 1.89 V | single supply |

The logic pins swing from vss to vdd. A change of sel or trim while ringdown is high restarts the ringdown
sequence. After rst_n is released the integrators stay cleared until the pins have been registered, so the
first cycles of bs after a reset carry no signal.

## Operating conditions

| Condition | Value | Note |
|---|---|---|
| Supply vdd | 1.71 to 1.89 V, 1.8 V nominal | |
| Temperature | -20 to 85 C | |
| Clock | 4 MHz, 0 to vdd | the testbenches drive it through 50 Ohm with 1 ns edges |
| Reference | refp 1.35 V, refn 0.45 V | the testbenches drive each through 20 Ohm |
| Input common mode | 0.9 V | |
| Input source impedance | 1 kOhm on each side | as in every testbench of the whole modulator |
| Logic pins | driven through 100 Ohm | as in the testbenches |

## Notch angles

| sel_1, sel_0 | sel | theta | Notch | gB = 2(1 - cos theta) |
|---|---|---|---|---|
| 0, 0 | 0 | pi/8 | 250.0 kHz | 0.152241 |
| 0, 1 | 1 | pi/6 | 333.3 kHz | 0.267949 |
| 1, 0 | 2 | pi/4 | 500.0 kHz | 0.585786 |
| 1, 1 | 3 | pi/3 | 666.7 kHz | 1.000000 |

The notch scales with the clock, at fs·theta/(2·pi). The drawn capacitor counts realise the four gB values to
within 0.043% of each other, and the trim removes their common error.

## Performance

Every row of the specification table is listed below with its limit and its figure. The figure is the worst
over the run's corners, angles and mismatch samples, and it names where that worst case fell and the range over
all of them. The corners are tt (27 C, 1.8 V), ss_cold (slow process, -20 C, 1.71 V, resistors and capacitors
high) and ff_hot (fast process, 85 C, 1.89 V, resistors and capacitors low). Mismatch samples run at tt, except
for the supply rejection row, which also runs two samples at each extreme corner. The column "From" says whether
the figure comes from the model, the schematic or the extracted layout.

CI-0d020b0 is `.ci/run` of commit 0d020b0 in a clean clone, the whole `signoff run` of both configurations. In
that run every whole-modulator testbench (ringdown, tone, power and supply rejection) simulated the schematic of
the first integrator with the wiring loads extracted from its layout, which signoff reports as the schematic,
and the first integrator's own row simulated its extracted layout.

<!-- specification table: written by doc/datasheet_table.py -->

The table is written by doc/datasheet_table.py from the spec/table.md and spec/values.csv of each run named: CI-0d020b0 (25 rows). A row takes the latest of these runs that measured it, and a row that stands in signoff/pending is printed as unmet with its best figure.

| Row | Limit | Figure (worst, where; range) | Run | From | Status |
|---|---|---|---|---|---|
| notch_error | at most 0.5 % | 0.1148 % (ss_cold); 0.0251 to 0.1148 | CI-0d020b0 | schematic | met |
| notch_error_mismatch | at most 0.5 % | 0.114 % (tt sample 2); 0.0759 to 0.114 | CI-0d020b0 | schematic | met |
| notch_error_untrimmed | reported | 0.082 to 0.4112 % | CI-0d020b0 | schematic | reported (stretch) |
| notch_error_untrimmed_mismatch | reported | 0.0759 to 0.114 % | CI-0d020b0 | schematic | reported (stretch) |
| model_agreement | at most 0.25 % | 0.1426 % (ss_cold); 0.014 to 0.1426 | CI-0d020b0 | schematic | met |
| tone_typical | at most 1 dB | 0.1322 dB (tt sel=0); 0.01 to 0.1322 | CI-0d020b0 | schematic | met |
| node_swing_typical | at most 0.9 V | 0.52006 V (tt sel=2); 0.35558 to 0.52006 | CI-0d020b0 | schematic | met |
| tone_corners | at most 1 dB | 0.2283 dB (ss_cold sel=3); 0.01 to 0.2283 | CI-0d020b0 | schematic | met |
| node_swing_corners | at most 0.9 V | 0.44431 V (tt sel=3); 0.35558 to 0.44431 | CI-0d020b0 | schematic | met |
| power | at most 2.7 mW | 1.337 mW (tt sel=1); 1.3368 to 1.337 | CI-0d020b0 | schematic | met |
| ota_phase_margin | at least 60 deg | 66.248 deg (ff_hot); 66.248 to 180 | CI-0d020b0 | schematic | met |
| bias_startup | at least 1 | 1 (tt) | CI-0d020b0 | schematic | met |
| supply_rejection | at least 50 dB | 48.044 dB (ff_hot sel=3 sample 1); 48.044 to 70.241 | CI-0d020b0 | schematic | **unmet** (pending) |
| supply_rejection_mismatch | at least 50 dB | 49.018 dB (tt sel=3 sample 6); 49.018 to 70.241 | CI-0d020b0 | schematic | **unmet** (pending) |
| sndr | at least 48 dB | 54.537 dB (ss_cold); 54.537 to 55.722 | CI-0d020b0 | model, block parameters from the schematic | met |
| sndr_stretch | at least 54 dB | 54.537 dB (ss_cold); 54.537 to 55.722 | CI-0d020b0 | model, block parameters from the schematic | met (stretch) |
| interferer_stretch | at most 3 dB | 3.4071 dB (tt); 1.9106 to 3.4071 | CI-0d020b0 | model, block parameters from the schematic | missed (stretch) |
| logic_bench | at most 0 | 0 (tt) | CI-0d020b0 | RTL and gate netlist in Icarus | met |
| logic_reset | at most 0 | 0 (tt) | CI-0d020b0 | RTL and gate netlist in Icarus | met |
| flow_routing | at most 0 | 0 (tt) | CI-0d020b0 | logic routed by the stock flow | met |
| flow_slack_slow | at least 0 ns | 0.243 ns (tt) | CI-0d020b0 | logic routed by the stock flow | met |
| flow_slack_fast | at least 0 ns | 0.104 ns (tt) | CI-0d020b0 | logic routed by the stock flow | met |
| ringdown_extracted | at least 1 | 0 (tt) | CI-0d020b0 | schematic | **unmet** (pending) |
| ringdown_input_tone | at most 0.5 % | 0.0294 % (tt) | CI-0d020b0 | schematic | met |
| int1_phase_margin | at least 60 deg | 78.659 deg (ff_hot); 78.659 to 81.042 | CI-0d020b0 | extracted layout | met |

<!-- end of specification table -->

The rows that stand in signoff/pending are the open items of the macro, and signoff/pending gives the cause of
each. The supply rejection at pi/3 misses 50 dB by up to 2 dB in a few mismatch samples, because the first
amplifier's offset follows its supply, and the Design notes give the three attempts. The notch rows ran on the
first integrator's schematic with its extracted wiring loads rather than on its extracted netlist: on the drawn
cell the trim bits weigh a little more than binary and the capacitor-ratio model lies 0.4 to 0.5% from the ring.
Trimmed at 27 C and 1.8 V and held, the drawn cell's notch at pi/3 fails 0.5% at ss_cold and ff_hot.
The interferer stretch row reads 3.4 dB at tt against 3 dB, and gates nothing.

### Spectra

![Model spectra at the four angles](maytap_model_spectra.png)

*Bitstream spectra of the model at the four angles, each a record of 65,536 samples with a -6 dBFS tone in the
prime bin nearest the notch, at the trim code that the model's own ringdown chooses. Drawn by make plots of
01adb9c with the block parameters of the model testbench at tt in CI-0d020b0. Model, with the
amplifier and kT/C noise as an estimate from .noise.*

The SNDR of a -6 dBFS tone moves by several dB with its placement within a few kHz of the notch, because the
in-band noise of a one-bit loop is mostly its own tones, which the input tone moves. The sndr row uses the prime
bin. At sel 2 the spread is widest and its lowest placements lie about 2 dB under the prime bin's figure.

![Model SNDR against tone placement](maytap_sndr_placement.png)

*SNDR in 10 kHz around the notch of the model against the placement of a -6 dBFS tone, every eighth bin within
4 kHz of the notch, with the prime bin of the sndr row starred. Drawn by make plots of 01adb9c with the block
parameters of the model testbench at tt in CI-0d020b0. Model, with the noise as an estimate.*

![Transistor spectra against the model](maytap_transistor_spectrum.png)

*Bitstream of the whole modulator in transistors at tt and code 16 at sel 0 and sel 3, each a record of 1,024
cycles after 32 of settling with a -6 dBFS tone in the coherent bin nearest the notch, against the model on the
same record and tone. The transistor records come from make long-spectrum of d14c74f (schematic with the first
integrator's extracted wiring loads, 4,508 and 4,389 s of CPU), the model runs with the block parameters of the
model testbench at tt in CI-0d020b0, and make plots of 01adb9c drew them.*

A record of 1,024 cycles resolves 3.9 kHz a bin. The tone_typical row compares the tone bin of a 256-cycle
record alone, which lies within 0.2 dB of the model's at every angle (see Longer records below).

### Trim and ringdown

![Notch against trim code](maytap_trim.png)

*Notch of the drawn capacitors against trim code at each angle and capacitor corner, with infinite amplifier
gain. The circles apply the trim table, which the trim procedure uses, to the notch of code 16. Drawn by make
plots of 01adb9c. Model.*

![Ringdown of the four angles](maytap_ringdown.png)

*One ringdown transient of the four angles in turn at code 16, 27 C and 1.8 V: the differential output of
integrator 1 sampled once a cycle in the middle of phase 1, with the clear and the held kick of each angle. From
CI-0d020b0 at tt, drawn by make plots of 01adb9c. Schematic with the first integrator's extracted wiring
loads.*

### Supply rejection

![Supply rejection over corners and samples](maytap_psr.png)

*Supply rejection of the first integrator at the notch with 50 mV peak on vdd, every run of the two supply
rejection rows. From CI-0d020b0, drawn by make plots of 01adb9c. Schematic with the first integrator's
extracted wiring loads.*

### Layout

![First integrator layout](maytap_int1_layout.png)

*The first integrator (maytap_int1) as drawn by make picture from the layout of fd3fbf2, 1298 by 245 um. The
capacitor units stand above a row of transistors, both halves of every array share one common-centroid grid,
and the trim units surround Ci1.*

## Trim

The trim is found once at 27 C and 1.8 V and then held over supply and temperature. Code 16 is nominal. The
trim array's capacitor counts scale gB by +5.92% (code 0) to -4.98% (code 31) of its value at code 16, about
0.35% a code, which moves the notch by about half as much; these are the figures of the counts, not of the drawn
cell (see the end of this section). The table that maps each code to its gB scale comes from the design's
capacitor counts (maytap/design.py writes it into build/design/maytap_design.json).

To trim a part:

1. Hold the part at 27 C and 1.8 V with the 4 MHz clock and the reference applied. The inputs may stay at
   their common mode. An excitation on the input does not disturb the ring (the ringdown_input_tone row).
2. Set the trim pins to 16 (trim_4 high, the others low), release rst_n and set ringdown high.
3. Set sel to 0. The sequencer clears both integrators for two cycles, kicks integrator 1 for one cycle and
   opens the loop, and bs toggles at the ring frequency from then on.
4. Capture bs for at least 2,000 cycles of ring and save it as one value a line. Each edge of bs is known to one
   clock cycle, so a frequency to 0.05% needs about 2,000 samples (125 periods at pi/8, 333 at pi/3). The
   testbenches instead fit a decaying sinusoid to the output of integrator 1, sampled once a cycle, over two
   periods of ring.
5. Repeat steps 3 and 4 for sel 1, 2 and 3 to get F1, F2 and F3. Each change of sel restarts the sequence.
6. Run `python -m maytap.trim --ring C0 C1 C2 C3` on the four captures (`--skip N` leaves out the cycles before
   the ring). It fits each ring frequency to the crossings of its capture, refuses a capture that is too short,
   garbled or not one clean ring, fits one common gB error to the four frequencies, weighting each angle by the
   notch's sensitivity to gB (tan(theta/2)/theta), and prints the code whose worst predicted notch error over the
   four angles is least. `python -m maytap.trim F0 F1 F2 F3` takes four frequencies measured otherwise. If you
   measured at another code, give it with `--code`.
7. Set the trim pins to that code, hold them there and set ringdown low. The loop closes and the modulator runs.

The command prints its result as JSON: the code, the fitted common gB error, the predicted error of each angle
at that code, and whether the correction fell inside the trim range. A correction beyond the range returns the
end code, prints why on stderr and exits with status 1, so the part should be rejected.

For example, the ss_cold corner of CI-72a9fd5 rang at 249338.2, 332412.8, 498336.9 and 663926.2 Hz at code 16
(-0.26, -0.28, -0.33 and -0.41% from the notches). The command fits a common gB error of -0.616% and returns
code 14, at which that corner rang within 0.115% of every notch.

On streams from the model, the crossing fit of a 4,096-sample ring capture lands within 0.0014% of the ring at
every angle (trim tests of 8547a45). A second estimate, `--noise`, fits the model's noise shape to the spectrum
of a closed-loop capture of 2^16 samples with a -20 dBFS tone at 0.96 of the notch. It reaches 0.015 to 0.040% at
pi/8 to pi/4, but at pi/3 it can read up to 0.69% off with every check passed, because the one-bit loop's
bitstream holds a second dip at fs/6, so the ringdown is the method to use (signoff/pending, trim_noise_minimum).

The trim table comes from the design's capacitor counts. On the extracted first integrator the bits weigh a
little more than binary, because the wiring couples each bit's bottom plate to the summing node, and its steps
are uneven: codes 15 and 16 give almost the same gB. A one-shot trim from that table left up to 0.41% at tt, and
found at 27 C and 1.8 V and held, it fails 0.5% at pi/3 at ss_cold (-20 C, 1.71 V) and at ff_hot (85 C, 1.89 V)
(see signoff/pending, ringdown_extracted). What this paragraph says of the drawn cell's uneven steps and of
ss_cold and ff_hot comes from an AC transfer and ringdowns of the extracted cell reported in the issue
"Documents: the trimmed notch of the drawn first integrator fails 0.5% at ss_cold and ff_hot"; those runs are not
part of CI and were not repeated for this datasheet.

## Ringdown mode

Raise ringdown to enter the mode. Both DACs stay idle from the clear on, so the comparator's decisions no longer
feed the loop, and the resonator rings at the notch frequency set by the realised gB. The kick capacitor sets the
ring to about 0.32 V differential peak on both integrators at every angle, and the ring decays by less than 0.03%
a cycle at tt (pole radius 0.9997 to 0.9999 in CI-72a9fd5). Lower ringdown to close the loop again. The notch
of the open ring and of the closed loop are the same, because the loop's zeros are those of the resonator.

## Power

The power is taken from the supply and both reference sources during the tone test, and the logic's own
supply charge is added from a transistor run of its gate netlist on the same decisions.

<!-- power table: written by doc/datasheet_table.py -->

The table is written by doc/datasheet_table.py from the tone runs of CI-0d020b0.

| Corner | sel | Analog (mW) | Logic (mW) | Total (mW) |
|---|---|---|---|---|
| tt | 0 | 1.3347 | 0.0021 | 1.3368 |
| tt | 1 | 1.3348 | 0.0022 | 1.3370 |
| tt | 2 | 1.3347 | 0.0022 | 1.3369 |
| tt | 3 | 1.3347 | 0.0022 | 1.3370 |
| ss_cold | 0 | 0.9178 | 0.0018 | 0.9196 |
| ss_cold | 3 | 0.9177 | 0.0020 | 0.9197 |
| ff_hot | 0 | 2.0250 | 0.0026 | 2.0275 |
| ff_hot | 3 | 2.0253 | 0.0028 | 2.0281 |

<!-- end of power table -->

The power does not change with the angle. It was budgeted block by block at 0.95 mA in all (400 uA for the first
amplifier, 300 uA for the second, 100 uA for the clock generator, 60 uA for the bias, 50 uA for the logic and 20
uA for the comparator), or 1.7 mW, and the macro takes 1.34 mW at typical. No testbench splits the measured
power by block.

## Longer records

The records of the specification rows are kept short so that CI fits its time. `make long-spectrum` runs a
longer one outside CI, and `make plots` draws it.

| Command | What it runs |
|---|---|
| `make long-spectrum SEL=N` | the whole-modulator tone testbench at tt for 1,024 cycles after 32 of settling (set `CYCLES` for another length), with the tone in the coherent bin nearest the notch of that record; its record goes to build/long_spectrum/selN.json |
| `make plots` | redraws the plots of this datasheet and rewrites its tables from the run in build/signoff (set `LABEL` to name the run) |

A long record runs the testbench through signoff sim under its own configuration (build/long_spectrum/
long_spectrum.toml, written by the target), which takes every cell and option of signoff/maytap.toml and leaves
out the tone rows' post, because that post judges a 256-cycle record. The target checks the record as the tone
rows do (every decision against the sign of x2, each held until the next phase 1, no clear, kick or open loop)
and refuses it otherwise. The deck runs the first integrator's schematic with its extracted wiring loads,
at about 4 s of CPU a cycle, so a record of 1,024 cycles takes about 75 minutes on one core (4,508 s at sel 0
and 4,389 s at sel 3, make long-spectrum of d14c74f). The plots take the transistor spectrum
from build/long_spectrum when it holds a record, and from the tone runs of the signoff run otherwise.
