# MAYTAP

MAYTAP is a hard macro for a wearable bioimpedance chip in SKY130. It is a second-order, fully differential
switched-capacitor bandpass delta-sigma modulator, clocked at 4 MHz, whose quantization-noise notch is tuned onto
the electrode excitation frequency. Two select pins place the notch at 250, 333, 500 or 667 kHz, and a 5-bit trim
word, set once at production test, corrects the notch to within 0.5% on the first integrator's schematic; on its
drawn layout the trimmed notch at pi/3 fails 0.5% at ss_cold and ff_hot (see signoff/pending, ringdown_extracted).
The output is the one-bit stream.

The loop filter is a lossless discrete integrator resonator. Integrator 1 integrates in phase 2 and integrator 2
in phase 1, so the noise-transfer zeros sit on the unit circle at 2 - gB = 2 cos(theta) for any gB. The select
pins switch g, B, a1, b1 and b2 together, the sign of b1 changes between pi/6 and pi/4, and the trim array scales
the integrating capacitor of integrator 1, which moves gB by the same factor at every angle. A ringdown test mode
opens the loop, kicks integrator 1 and lets the resonator ring at the notch, so the notch can be measured without
a spectrum.

```
 inp,inn --1k--> [integrator 1: maytap_capnet1 + maytap_ota] --x1--> [integrator 2: maytap_capnet2 + maytap_ota] --x2--> [maytap_comp] --q--+
                      ^  a1, B, b1, kick, trim                             ^  g, b2                                                     |
                      +------------------------ x2, q ---------------------+---------------------------- q --------------------------+
 clk --50R--> [maytap_clkgen: phases, delayed phases, DAC and kick gates]      [maytap_bias: beta multiplier, start-up, vcm, vcmi]
 sel, trim, ringdown, rst_n --> [maytap_ctrl: pin registers, enables, ringdown sequencer]  q --> [maytap_ctrl] --> bs
```

The datasheet (doc/datasheet.md) is written for a user of the macro. It gives the pins, the operating
conditions, every row of the specification table with the run that made its figure, the trim procedure, the
power and the plots.

## Results

The figures below come from **CI-0d020b0**, `.ci/run` of commit 0d020b0 in a clean clone with an empty HOME (whole
`signoff run` of both configurations, 3,955 s of wall time and 29,048 s of CPU on 8 cores). It ended SIGNOFF OPEN
for signoff/maytap.toml, every failed row standing in signoff/pending, and SIGNOFF PASS for
signoff/maytap_int1.toml; CI-d01d261 and CI-22ee5de (3,633 s of wall time, 27,025 s of CPU) gave the same figures.
The whole-modulator rows ran on schematics: the leaf cells from xschem, the first integrator's schematic with the
wiring loads extracted from its layout, and the logic's gate netlist in Icarus behind kit buffers run as
transistors. The model rows ran the behavioural model with block parameters simulated on the schematic cells at
each corner. int1_phase_margin ran on the extracted layout.

| Row | Limit | Figure | Netlist | Status |
|---|---|---|---|---|
| notch_error | at most 0.5 % | worst 0.115 % (ss_cold, code 14); tt 0.082 % (code 16), ff_hot 0.025 % (code 17) | schematic | met |
| notch_error_mismatch | at most 0.5 %, 6 samples at tt | 0.076 to 0.114 %, every sample at code 16 | schematic | met |
| notch_error_untrimmed | reported | 0.082 % (tt), 0.411 % (ss_cold), 0.197 % (ff_hot) | schematic | stretch |
| model_agreement | at most 0.25 % | 0.018 % (tt), 0.143 % (ss_cold), 0.014 % (ff_hot); the tt samples 0.014 to 0.039 % | schematic, model | met |
| ringdown_extracted | 1 | 0: the notch rows ran on the schematic, because on the drawn cell the trim bits depart from binary weights and the model lies 0.4 to 0.5 % from the ring; trimmed at 27 C and 1.8 V and held, the drawn cell fails 0.5 % at pi/3 at ss_cold and ff_hot | | **unmet** |
| tone_typical | at most 1 dB, tt, four angles | 0.132, 0.045, 0.096, 0.010 dB at sel 0 to 3 | schematic, model | met |
| node_swing_typical | at most 0.9 V, tt | 0.356 to 0.520 V | schematic | met |
| tone_corners | at most 1 dB, three corners, sel 0 and 3 | 0.099 and 0.228 dB (ss_cold sel 0 and 3), 0.067 and 0.019 dB (ff_hot) | schematic, model | met |
| node_swing_corners | at most 0.9 V | 0.359 and 0.426 V (ss_cold), 0.371 and 0.429 V (ff_hot) | schematic | met |
| power | at most 2.7 mW, tt | 1.337 mW, of which the logic 0.002 mW (0.920 mW at ss_cold) | schematic | met |
| ota_phase_margin | at least 60 degrees | least 68.02 (tt), 69.93 (ss_cold), 66.25 (ff_hot) degrees | schematic | met |
| bias_startup | started = 1 | 1 at every corner, with ib1, ib2, vcm and vcmi in their windows | schematic | met |
| supply_rejection | at least 50 dB, 2 samples at every corner, sel 0 and 3 | worst **48.0 dB** (ff_hot sel 3 sample 1); ff_hot sel 3 sample 2 49.2 dB, tt sel 3 52.8 and 52.7 dB, ss_cold sel 3 56.6 and 51.9 dB, sel 0 61.3 to 70.2 dB | schematic with extracted loads | **unmet** |
| supply_rejection_mismatch | at least 50 dB, 8 samples at tt | sel 0: 59.9 to 70.2 dB; sel 3: 52.8, 52.7, 52.6, 51.1, **49.7**, **49.0**, 52.2 and 50.6 dB | schematic with extracted loads | **unmet** |
| ringdown_input_tone | at most 0.5 %, tt | 0.029 % with a -6 dBFS tone 2 % above the sel 0 notch | schematic | met |
| sndr | at least 48 dB, every corner | 55.72 (tt, code 16), 54.54 (ss_cold, code 14), 55.10 dB (ff_hot, code 17), worst angle | model | met |
| sndr_stretch | at least 54 dB | 54.54 dB worst (ss_cold) | model | stretch, met |
| interferer_stretch | at most 3 dB | 3.41 (tt), 3.27 (ss_cold), 1.91 dB (ff_hot) | model | stretch, missed |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 and 0, on the RTL and the gate netlist | Icarus | met |
| flow_routing | 0 violations | 0 | stock OpenROAD flow | met |
| flow_slack_slow, flow_slack_fast | at least 0 ns, 5 % derate | 0.243 ns (setup, slow), 0.104 ns (hold, fast) | stock OpenROAD flow | met |
| int1_phase_margin | at least 60 degrees | 79.47 (tt), 81.04 (ss_cold), 78.66 (ff_hot) degrees, SIGNOFF PASS | extracted | met |

All four planted faults of signoff/maytap.toml (a dead start-up, a wide cascode of the input pair, a short
cascode bias resistor that starves the amplifiers' gain, and a sequencer that forgets to restart on a trim
change) and the layout fault of signoff/maytap_int1.toml were caught. The unmet rows stand in signoff/pending with
their reasons, and the Design notes give the cause of each. A whole-modulator tone run takes about 1,210 to 1,310 s of CPU, a four-angle ringdown transient about 600
to 680 s and a supply rejection run 320 to 510 s, all over the plan's budgets, so the whole CI is over its
21,600 CPU seconds (see signoff/pending, ci_cpu_budget).

## Using it

You need the SKY130 PDK under `PDK_ROOT`, ngspice with XSPICE and its Icarus co-simulation, Icarus Verilog,
xschem, Yosys, Magic, Netgen, KLayout and `signoff` on the path. These commands cover normal use:

| Command | What it does |
|---|---|
| `make sim SEL=N` | builds everything and runs the whole modulator at the typical corner with a -6 dBFS tone at the notch of angle N; the bitstream spectrum is written to build/sim |
| `make check` | what CI runs: builds everything from source, draws the first integrator, runs the unit tests, runs `signoff run signoff/maytap.toml` and `signoff run signoff/maytap_int1.toml` whole and prints signoff/pending |
| `make layout` | draws the first integrator with Magic into build/layout/maytap_int1.gds; `make picture` redraws doc/maytap_int1_layout.png from it with KLayout's Python module (`PYTHON_EXE`) |
| `make model CORNER=C` | runs the model testbench at one corner: block simulations, the model's trim and the 2^16-sample records (about 30 to 75 s of CPU) |
| `make logic`, `make flow` | run the logic testbench and reset test in Icarus, and take the logic through the stock OpenROAD flow into build/flow (about 170 s of CPU) |
| `make pex` | extracts the drawn first integrator with Magic and merges its parallel fingers into build/pex/maytap_int1.spice, for trials of the whole modulator on the drawn cell (not in CI; see signoff/pending, ringdown_extracted) |
| `make crossings` | runs every block testbench at the four crossings of the operating ranges and judges it against the block budgets (not in CI, about 70 minutes of CPU) |
| `make plots LABEL=NAME` | redraws the datasheet's plots into doc and rewrites its specification and power tables from the whole signoff run in build/signoff, named NAME |
| `make long-spectrum SEL=N` | runs the whole modulator at the typical corner for 1,024 cycles after settling, with a -6 dBFS tone at the notch of angle N, and writes the record to build/long_spectrum (not in CI, 4,508 s of CPU at sel 0 and 4,389 s at sel 3 for commit d14c74f); `make plots` then draws its spectrum |

`SEL` picks the notch: 0, 1, 2 and 3 place it at 250.0, 333.3, 500.0 and 666.7 kHz (pi/8, pi/6, pi/4 and pi/3 at
4 MHz), as the sel pins do. `make sim` runs one transistor transient of 288 clock cycles on one core, which takes
about 20 to 25 minutes and 0.9 GB of memory. Its 256-cycle record resolves 15.6 kHz a bin, which is too coarse to
show the noise notch: the transistor trace shows the tone and the shaped noise around it, and the model trace of
16,384 cycles drawn beside it shows the notch itself.

Both create the Python environment in `.venv` on first use (NumPy, pytest, Matplotlib from PyPI).

`signoff` is the project's sign-off tool and is needed to judge the design. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. While rows stand in signoff/pending the verdict is `SIGNOFF OPEN`.

## Pins

| Port | Direction | Level | Function |
|---|---|---|---|
| inp, inn | in | 0.9 V common mode | differential input; 0 dBFS is a 0.9 V differential peak sine |
| refp, refn | in | 1.35 V, 0.45 V | reference, defines full scale |
| clk | in | 0 to vdd | 4 MHz sampling clock |
| sel_1, sel_0 | in | logic | notch angle pi/8, pi/6, pi/4, pi/3 |
| trim_4 .. trim_0 | in | logic | notch trim code, 16 nominal |
| ringdown | in | logic | open-loop ringdown mode |
| rst_n | in | logic | reset, low active; integrators held at zero |
| bs | out | logic | bitstream, registered on the rising clock edge |
| vdd, vss | supply | 1.71 to 1.89 V | single supply |

## Views

| Cell | Schematic | Testbench |
|---|---|---|
| maytap_ota | xschem/maytap_ota.sch | benches/ota.sp |
| maytap_comp | xschem/maytap_comp.sch | benches/dev/maytap_comp_tb.sp |
| maytap_clkgen | xschem/maytap_clkgen.sch | benches/dev/maytap_clkgen_tb.sp |
| maytap_bias | xschem/maytap_bias.sch | benches/startup.sp |
| maytap_capnet1, maytap_capnet2 | xschem/maytap_capnet1.sch, xschem/maytap_capnet2.sch | benches/dev/maytap_capnet_tb.sp |
| maytap_int1, maytap_int2 | spice/maytap_int1.spice, spice/maytap_int2.spice | benches/psr.sp, benches/int1_loop.sp |
| maytap_int1 layout | layout/maytap_int1.tcl, drawn by `make layout` into build/layout; signoff/maytap_int1.toml; its extracted wiring loads for the schematic benches in spice/maytap_int1_loads.spice | benches/int1_loop.sp |
| maytap | spice/maytap.spice | benches/modulator.sp, benches/ringdown.py |
| maytap_ctrl | rtl/maytap_ctrl.sv, synthesised by syn/maytap_ctrl.tcl; its gate netlist runs in Icarus (syn/maytap_ctrl_cosim.v) | in every whole-modulator bench; `make logic-match` against the RTL |

The coefficients, the unit counts of every capacitor array, the trim table and the single dBFS definition come
from `maytap/design.py`, which writes build/design. The behavioural model is `maytap/model.py` and the trim
procedure is `maytap/trim.py`.

## Trim

The trim is found once at 27 C and 1.8 V and then held. Put the part in ringdown mode, ring each angle at code 16,
and fit the frequency of each ring. `python -m maytap.trim F0 F1 F2 F3` fits one common gB error to the four
frequencies and prints the code that minimises the worst angle. A correction beyond the code range returns the end
code, says so, and exits with status 1. A tester sees only the bitstream, so `python -m maytap.trim --ring C0 C1 C2 C3`
takes four ringdown captures of the bitstream instead and fits each ring frequency to its zero crossings (0.05% needs
about 2,000 samples of ring), and `--noise` takes four closed-loop captures of 2^16 samples with a -20 dBFS tone
placed at 0.96 of the notch and fits the model's noise shape to the spectrum. Both refuse a capture that is too
short, garbled or not clean. The noise estimate is not reliable at pi/3 (see signoff/pending, trim_noise_minimum),
so the ringdown is the primary method.

## Open items

Every unmet figure and every part not yet built is listed in signoff/pending, which CI prints. The Design review
(under doc) gives each review case with its fix, and the Design notes give each failure met while building the
design with its cause and fix.
