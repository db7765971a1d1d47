# MAYTAP

MAYTAP is a hard macro for a wearable bioimpedance chip in SKY130. It is a second-order, fully differential
switched-capacitor bandpass delta-sigma modulator, clocked at 4 MHz, whose quantization-noise notch is tuned onto
the electrode excitation frequency. Two select pins place the notch at 250, 333, 500 or 667 kHz, and a 5-bit trim
word, set once at production test, corrects the notch to within 0.5%. The output is the one-bit stream.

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

## Results

The figures below come from the signoff run named in each row, on schematics (leaf cells from xschem with
estimated wire and bottom-plate loads, the logic as kit-cell transistors). Nothing has been extracted yet.

Runs named below: **CI-1972d58** is the project's CI of commit 1972d58 (whole `signoff run`, 6451 s); it printed
every row it failed with its figure and the rest as passed. **sim-cfca15c** are single `signoff sim` runs of commit
cfca15c (clock generator with the rewritten window latches) in clean clones. **sim-bf77db2** is a single run of
commit bf77db2, and **sim-2b2efaa** of commit 2b2efaa. All are schematic figures; nothing is extracted.
The rows from CI-1972d58 predate the rewritten latches and chgtol 1e-16 and have not been rerun on the current
commit; no whole CI has run on it.

| Row | Limit | Figure | Run |
|---|---|---|---|
| tone_typical | at most 1 dB, tt, four angles | met at all four angles | CI-1972d58 |
| node_swing_typical | at most 0.9 V, tt, four angles | met | CI-1972d58 |
| tone_corners | at most 1 dB, three corners, sel 0 and 3 | ff_hot sel 0: 0.099 dB (node peak 0.401 V, 2.02 mW), where CI-1972d58 had 1.0078 dB with the old latches; the other five runs from 0.112 dB, all under 1 dB in CI-1972d58 | sim-2b2efaa; CI-1972d58 |
| node_swing_corners | at most 0.9 V | met | CI-1972d58 |
| power | at most 2.7 mW, tt | met | CI-1972d58 |
| ota_phase_margin | at least 60 degrees | met | CI-1972d58 |
| bias_startup | started = 1 | met; the planted dead start-up reads 0 | CI-1972d58 |
| supply_rejection | at least 50 dB | met (185.3 dB at tt sel 3: the nominal deck is symmetric) | CI-1972d58; sim-bf77db2 |
| supply_rejection_mismatch | at least 50 dB, 8 samples | 48.9 dB at sel 3 sample 1; samples 2 to 4 at 53.9, 53.4 and 50.6 dB: **unmet** | sim-2b2efaa (tt, sel 3, samples 1 to 4) |
| notch_error, model_agreement | at most 0.5 % and 0.25 % | tt: 0.061 % and 0.066 % where every kick came (CI of 882c54e, killed before its end); in sim-cfca15c tt lost the kick after the change to sel 1, and ff_hot cleared integrator 1 in the middle of the sel 0 ring and never kicked it: **unmet** | sim-cfca15c |
| notch_error_mismatch | at most 0.5 %, 6 samples | sample 4: 0.052 %; other samples lost a kick: **unmet** | CI of 882c54e |
| ringdown_input_tone | at most 0.5 %, tt | sel 0 rang at 249952 Hz (-0.019 %) with the tone on the input; sel 1 lost its kick, so the row has no value: **unmet** | sim-2b2efaa |
| sndr, logic and flow rows | | not built | |

The unmet rows stand in signoff/pending with their reasons.

## Using it

You need the SKY130 PDK under `PDK_ROOT`, ngspice, xschem, Yosys and `signoff` on the path. Two commands cover
normal use:

| Command | What it does |
|---|---|
| `make sim` | builds everything and runs the whole modulator at the typical corner with a -6 dBFS tone at the notch of `SEL` (default 0); the bitstream spectrum is written to build/sim |
| `make check` | what CI runs: builds everything from source, runs the unit tests, runs `signoff run signoff/maytap.toml` whole and prints signoff/pending |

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
| maytap_int1, maytap_int2 | spice/maytap_int1.spice, spice/maytap_int2.spice | benches/psr.sp |
| maytap | spice/maytap.spice | benches/modulator.sp, benches/ringdown.py |
| maytap_ctrl | rtl/maytap_ctrl.sv, synthesised by syn/maytap_ctrl.tcl | in every whole-modulator bench |

The coefficients, the unit counts of every capacitor array, the trim table and the single dBFS definition come
from `maytap/design.py`, which writes build/design. The behavioural model is `maytap/model.py` and the trim
procedure is `maytap/trim.py`.

## Trim

The trim is found once at 27 C and 1.8 V and then held. Put the part in ringdown mode, ring each angle at code 16,
and fit the frequency of each ring. `python -m maytap.trim F0 F1 F2 F3` fits one common gB error to the four
frequencies and prints the code that minimises the worst angle. A correction beyond the code range returns the end
code, says so, and exits with status 1.

## Open items

Every unmet figure and every part not yet built is listed in signoff/pending, which CI prints. The design review
is in doc/design_review.rst, and the failures met while building the design are in doc/design_notes.rst.
