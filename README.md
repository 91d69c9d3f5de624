# uwb_rx

uwb_rx is the receive front end of an impulse-UWB radio on IHP SG13G2, built from sg13_lv devices on
one 1.2 V supply (1.08 to 1.32 V, -20 to 85 C). It detects on-off-keyed Gaussian monocycles near
400 MHz at 30 mVpp and draws almost nothing between them. A duty-cycled LNA feeds a clocked correlator:
a passive mixer, gated by a template pulse, discharges an integrating node only while the received
pulse and the template coincide. A StrongARM latch decides each bit against a 20 mV threshold, and a
SystemVerilog controller slides the template along a 16-tap delay line until it finds the pulse. The
technique is the clocked correlator of T. Terada et al., "A CMOS Ultra-Wideband Impulse Radio
Transceiver for 1-Mb/s Data Communications and 2.5-cm Range Finding", IEEE Journal of Solid-State
Circuits, April 2006, Sections IV-A to IV-C.

```
 rfp/rfn -bond wire-> [lna] ==AC==> [mixint] --intp/intn--> [latch] --q, valid--> acq (SV, d_cosim)
                        ^ vbn          ^ vbmix ^ tmpl ^ rstb   ^ thp/thn (bench)   ^ lclk      |
                   [lna_bias] <- en    |       |      |                            |           |
 clk --> [dline: 16 taps + 16:1 mux] --> [tmplgen] --tmpl, done--> [seq] --rstb, lclk          |
              ^ sel0..sel3 <------ kit sg13g2_buf_1 x4 <------ tap[3:0] <----------------------'
```

## Results

Every figure below comes from the CI run of this revision (`.ci/run` on a clean clone with an empty
HOME and a copy of the shared folder beside it, 2026-12-22, of commit 93242fe: exit 0 after 749 s
on 8 cores and 86.8 CPU minutes in all, within the 30 minutes and 180 CPU minutes that CI aims at).
The CI runs of 3e4d347, which changed only the documents, and of 24543ed, which also gave the
keeper's fingers their comments in `lna_bias.sch` and renamed one wire estimate, gave the same
figures and both `SIGNOFF PASS` verdicts in 690 and 645 s and 79.0 and 73.8 CPU minutes.
It ran the flow, the tests (297 passed) and `signoff run` on `signoff/core.toml` and
`signoff/uwb_rx.toml`, and both verdicts were `SIGNOFF PASS`: `core` with DRC, LVS, extraction,
`core_trip` and its two planted faults, and `uwb_rx` with every row of the specification, the
project's own rows and its three planted faults. The correlator `mixint` and the latch `latch` are
drawn and extracted (capacitance only), and every bench that uses them simulated the extracted
netlist ("extracted core"); the LNA, its bias, the delay line, the template generator and the
sequencer are schematics with estimated wire loads. The controller runs in Verilator through
d_cosim where it takes part, and in Verilator around the model in its own bench. Whole-receiver
runs use ngspice's default truncation tolerance, with the step guarded through the decisions of
`prbs` and `sequencing`, and the `model` bench a tolerance of 1 (see Benches). Later commits change
only the documents and the texts of `signoff/pending`.

| row | limit | tt | slow | fast | bench | view | status |
|---|---|---|---|---|---|---|---|
| `prbs_decode` | 64 of 64 bits | 64 | 64 | 64 | `prbs` | extracted core | met |
| `lock_pulses` | 32 pulses or fewer | 16 | 16 | 17 | `link` | extracted core | met |
| `lock_tap_error` | 1 tap or less | 0 | 0 | 0 | `link` | extracted core | met |
| `link_tt`, `link` | 16 of 16 payload bits | 16 | 16 | 16 | `link` | extracted core | met |
| `lna_gain` | 14 dB or more | 20.05 dB | 19.86 dB | 20.21 dB | `lna_ac` | extracted core | met |
| `lna_settle` | 1 dB or less | 0.08 dB | 0.13 dB | 0.14 dB | `lna_settle` | extracted correlator | met |
| `off_current` | 1 % or less, fast | | | 0.44 % | `off` | extracted core | met |
| `offset_sigma` | 6 mV or less, 30 seeds, tt | 4.60 mV | | | `offset` | extracted core | met |
| `power_1mbps` | 120 uW or less, tt | 54.04 uW | | | `power` | extracted core | met |
| `model_agreement` | 15 % or less | 4.70 % | 4.79 % | 8.00 % | `model` | model against extracted core | met |
| `logic_bench` | 0 failures | 0 of 116 cases | | | `rtl` | model and RTL, Verilator | met |
| `logic_reset` | 0 unknown outputs | 0 | | | `reset` | RTL, Icarus | met |
| `flow_route` | 0 violations | 0 | | | `flow` | routed controller | met |
| `flow_setup` | 0 ns or more, slow and fast | 32.44 ns | | | `flow` | routed controller | met |
| `flow_hold` | 0 ns or more, slow and fast | 0.181 ns | | | `flow` | routed controller | met |
| `tap_delay` (stretch) | 144 to 176 ps, tt | 167 ps | | | `taps` | schematic | met |
| `tap_delay_spread` (stretch) | 120 to 200 ps | 167 ps | 266 ps | 117 ps | `taps` | schematic | missed at slow and fast |
| `discharge_rate` (own) | 28.84 to 40.24 mV/ns | 33.86 | 33.07 | 35.31 | `mixint` | extracted core | met |
| `discharge_gate_step` (own) | 5 mV or less | 1.25 mV | 1.42 mV | 1.52 mV | `mixint` | extracted core | met |
| `one_level` (own) | 40 mV or more | 68.12 mV | 72.63 mV | 57.11 mV | `prbs` | extracted core | met |
| `zero_level` (own) | 6 mV or less | -0.06 mV | -0.06 mV | -0.05 mV | `prbs` | extracted core | met |
| `lna_gain_window` (own) | 18.75 to 21.75 dB at 400 MHz | 20.24 dB | 20.10 dB | 20.38 dB | `lna_ac` | extracted core | met |
| `lna_settle_long_off` (own) | 1 dB or less | 0.08 dB | 0.13 dB | 0.14 dB | `lna_settle` | extracted correlator | met |
| `sequencing` (own) | 0 early strobes, tt and slow | 0 | 0 | | `sequencing` | extracted core | met |
| `latch_threshold` (own) | 17 to 23 mV | 19.15 mV | 18.95 mV | 19.15 mV | `latch` | extracted | met |
| `latch_threshold_low` (own) | 17 to 23 mV | 18.46 mV | 18.88 mV | 17.79 mV | `latch` | extracted | met |
| `template_width` (own) | 0.8 to 1.4 ns | 1.00 ns | 1.38 ns | 0.86 ns | `tmplgen` | schematic, extracted latch as load | met |
| `strobe_order` (own) | 0 strobes | 0 | 0 | 0 | `seq_check` | schematic, extracted latch as load | met |
| `bias_startup` (own) | 0 failed starts | 0 | 0 | 0 | `startup` | schematic | met |
| `noise_figure` (own) | 6.5 dB or less at 400 MHz, tt, an estimate | 5.82 dB | | | `noise` | extracted core | met |
| `loop_stability` (own) | 45 degrees or more | 82.76 deg | 82.04 deg | 82.99 deg | `stability` | schematic bias and LNA, extracted correlator | met |
| `core_trip` (own, `core`) | 17 to 23 mV | 19.15 mV | 18.95 mV | 19.15 mV | `latch` | extracted | met |

"Extracted core" means the bench ran the extracted `mixint` and `latch` inside otherwise schematic
blocks; "extracted correlator" that only the extracted `mixint` is in the bench; "extracted" that
the bench ran the extracted latch alone; `taps` and `startup` use neither cell. The model's figure
compares the model, with parameters from transistor block runs at the same corner, with a
whole-receiver run of the extracted core. The `lna_gain_window` and `discharge_rate` windows are
1.5 dB about and -14 % to +20 % of the tt design values, 20.25 dB and 33.53 mV/ns, from the runs that
set them.

Budgets of the plan, from the same run: the one-level at tap 8 is 68.1, 72.6 and 57.1 mV at tt,
slow and fast (`prbs`; budget 70 mV at tt, missed, and 40 mV elsewhere); the drawn latch kicks 233,
195 and 248 mV (budget 100 mV, missed) and decides 1 mV in 1.27, 2.10 and 0.94 ns (budget 2 ns,
missed at slow); power is 54.04 uW against the plan's 50 uW (LNA 32.9, biases 15.0, of which the
`vbn` keeper is about 3.0, the rest 6.2 uW, the select buffers included), and the off current at
fast 0.44 % of the LNA's on current (budget 0.5 %); the controller locks after 16 or 17 pulses on
transistors and after 21 at worst from any starting tap on the model (budget 26). The long runs
took 459 to 480 (`prbs`) and 352 to 379 (`link`) CPU seconds, within the budget of 12 minutes, and
the `model` bench 174 to 202 at its tolerance of 1, one thread each with eight runs sharing the
machine. The LNA's gain and settling at the seven conditions, the one-levels at the crossings, the
model's long records (bit errors against amplitude, the ranging error of a tap sweep), the mismatch
run and the amplitude runs of the receiver, all outside CI, are in the
[datasheet](doc/datasheet.rst), each with the revision it ran on.

## Getting started

Two commands do all the set-up on a fresh machine. The first runs the main job, the link at the
typical corner: from reset, the controller locks on the preamble and the 16-bit payload is decoded,
and the bench prints the taps by bit, the lock and the payload sent and decoded. Before the run it
builds every file that the bench reads: the netlists, the drawn cells, the controller library and
the controller's flow, whose clock-to-output sets the tap changes (the flow takes a few minutes).
A test (`tests/test_make.py`) dry-runs the target on a copy of the project without its build folder
and fails unless it builds each of them. The second command runs the tests and the sign-off as CI
does.

```
make link
make check
```

`make check` installs the Python packages, builds the netlists, the controller library and the
drawn cells, then takes the controller through the OpenROAD flow (`make flow`) while it runs the
unit tests (`make test`) and `signoff run signoff/core.toml`, and last runs `signoff run
signoff/uwb_rx.toml` and prints `signoff/pending`. The receiver's benches read the controller's
clock-to-output from the flow. CI calls it from `.ci/run`, which first installs the system
packages.

The project needs the `signoff` command, which is installed on the machine and is the project's
sign-off. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

`signoff/core.toml` judges the drawn correlator and latch: DRC, LVS and extraction, the
`core_trip` row and the two planted core faults. Outside CI, `make crossed` runs each block's
shortest bench and `prbs` at the four crossed corners and prints the conversion beside the one-levels, `make mismatch` runs `prbs` on 8 mismatch parts, and
`make amplitude` runs `prbs` at 10, 20, 30, 60, 100 and 200 mVpp at tt and slow beside the model's
`make ber` records and draws `doc/amplitude.png` (12 runs of about 6 CPU minutes). Each writes its
table into `doc/datasheet.rst` (`JOBS=N` sets the cores). `make ber` and
`make ranging` run the long records on the model (bit errors against amplitude over 10,000-bit
records, and the ranging error of a scaled tap delay with the controller in the loop), and
`make model-params` rewrites `model/params_tt.txt` from the `model` bench at tt. `make accurate`
repeats `link` at a truncation tolerance of 1 at tt, slow and fast (about 19 CPU minutes a run; its
results, from the revision before the LNA's load took its replica bias, are in the datasheet's
views). `make noise-contributors`
runs the `noise` bench at tt and writes the LNA's largest noise sources at 400 MHz into the
datasheet. `make plots` and
`make layout-plots` redraw the datasheet's pictures, and `make datasheet-tables RUN="..."` writes the
performance table and the model's tables from the last sign-off run in `build/signoff`.

Five faults are planted, each a patch in `tests/faults/` that signoff applies to a copy of the
project and that must turn a passing check into a failing one:

| fault | slip | caught by |
|---|---|---|
| `precharge_via.patch` | a via left out of the correlator's precharge path | `lvs` (`core`) |
| `threshold_tail.patch` | the latch's threshold tail drawn 1.5 times the signal tail | `core_trip` (`core`) |
| `template_resistor.patch` | the template delay resistor in `tmplgen` entered 1.10 um long instead of 11.0 um | `template_width` (`uwb_rx`): Tw, a parameter of the model, falls from 0.86 to 1.38 ns to 0.24 to 0.51 ns over the corners (`signoff sim` of `tmplgen` on a patched copy) |
| `lna_sink_length.patch` | the sink of the LNA's load-gate diodes drawn 7.7 um by 0.5 um, the same W/L as the intended 2 um by 0.13 um | `lna_gain_window` (`uwb_rx`): the sink carries about six times the current, and the gain falls from 20.1 to 20.4 dB to 12.2 to 13.6 dB over the corners (`signoff sim` of `lna_ac` on a patched copy) |
| `unlock_on_zero.patch` | the controller leaves lock on a payload zero | `logic_bench` (`uwb_rx`) |

To run one bench at one corner while you design:

```
make netlists cosim
signoff sim signoff/uwb_rx.toml lna_ac --corner slow
```

## Layout of the repository

| path | what it holds |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each, with the reason for each size beside the device |
| `spice/uwb_rx.spice` | top cell `uwb_rx`, wired by hand, and `uwb_rx_core` with a supply pin a block group |
| `rtl/` | acquisition controller `acq.sv` and its d_cosim wrapper `acq_cosim.sv` |
| `model/` | real-number model `uwb_rx_model.sv`, its stimulus bench, its tt parameters (generated) and the ranging bench |
| `flow/` | the controller's OpenROAD flow: `run.sh`, configuration, SDC and the OpenSTA step |
| `benches/` | ngspice decks, `parts/frontend.inc` with the source leg and the threshold reference, and `logic/` with the controller's bench and reset test |
| `uwbrx/` | Python: stimulus writer, whole-receiver benches (`link`, `prbs`, `power`, `sequencing`), the model bench, the flow and logic bench runners, the long records and measurements |
| `tests/` | pytest tests of the measurements and the controller; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `signoff/` | the signoff configuration, the copy of the locked limits, and the pending list |
| `layout/` | Magic Tcl scripts of the drawn cells `mixint` and `latch`, and `common.tcl` that both use |
| `crossed/`, `mismatch/`, `amplitude/`, `accurate/` | configurations of the runs outside CI: crossed corners (`make crossed`), the receiver's mismatch run (`make mismatch`), `prbs` over input amplitude (`make amplitude`) and the tight-tolerance link and model runs (`make accurate`) |
| `doc/` | datasheet, design review table, design failure log, layout pictures |

## Cells

| cell | ports | function |
|---|---|---|
| `lna` | `rfp rfn outp outn vbn en vdd vss` | differential cascode with PMOS triode loads whose gate sits one PMOS VSG below the outputs, from diodes fed at 1/60 of the input current, so the gain is a ratio of transconductances; MIM input coupling; enable switching of the cascode, the diodes and their sink |
| `lna_bias` | `en vbn vbmix vdd vss` | LNA mirror from one VGS across a resistor, steered between a dump and the `vbn` hold, and an always-on keeper of stacked replica fingers that holds `vbn` while `en` is low; `vbmix` from an always-on MOS-only reference and a replica of the discharge devices at their drain voltage |
| `mixint` | `inp inn tmpl rstb outp outn vbmix vdd vss` | clocked correlator: precharged integrating MIMs discharged through a weak-inversion pair gated by the template, with injection dummies and keepers; drawn (`layout/mixint.tcl`) |
| `latch` | `inp inn thp thn lclk q qb valid vdd vss` | StrongARM with a signal pair and a threshold pair on mirror tails of their own, NOR set-reset output; drawn (`layout/latch.tcl`) |
| `dline` | `in sel0 sel1 sel2 sel3 en out vdd vss` | 16 taps of two current-starved inverters, own mirror, NAND2/NAND4 16:1 mux |
| `tmplgen` | `in tmpl done vdd vss` | `tmpl = in AND NOT(delayed in)`, `done` at the template's end |
| `seq` | `clk done rstb lclk vdd vss` | `rstb` from `clk`, `lclk` set by the rising edge of `done` while `clk` is high |

The controller `acq` has ports `clk rst_n rx tap[3:0] locked`. It samples `rx` on the rising edge of
its clock, which the benches feed from the bit clock through a kit inverter, so it samples `q` at the
falling edge of `clk`. In d_cosim its tap register changes one clock-to-output of the routed register
after that edge (the flow's OpenSTA figure for the corner's process), while the line is idle. The
top cell buffers `sel0` to `sel3` with kit cells on the receiver's own supply.

## Benches

Whole-receiver benches are Python command benches, because each first sets the bench delay from a
short run at its corner (the template centre of tap 8 in a quiet bit, then the lag of the LNA's one
lobe behind a pulse in the next), so that the one lobe peaks at the centre of tap 8's template. The
first bit holds `en` high for 94 ns, past the slowest cold wake-up of the LNA bias, and the
controller is held in reset for two bits. Every whole-receiver run but the `model` bench's uses
ngspice's default truncation tolerance, `trtol` 7, the link's too (`set xtrtol=7`, as its XSPICE
bridges would have ngspice lower it to 1), and each bench aligns its pulse with a run at its own
tolerance. Against a 20 ps step limit, 7 moves the integrator output at misaligned taps by up to
6 mV (0.5 mV at the aligned tap), and it moved the template at tap 15 of the `model` bench's timing
run at slow by 102 ps after a change elsewhere in the circuit, so that bench runs at 1; `make
accurate` repeats `link` at 1 outside CI (`doc/failures.rst`, template timing of the whole-receiver
runs, and LNA gain after a long off state). The select pins are driven through kit buffers that
stand for the controller's output stage. At that tolerance a one within about a millivolt of the
latch's trip point could stop a run with "timestep too small", and so could the first zero at
ff_wcs, so `prbs` puts a breakpoint every 100 ps through the 3 ns after the template of every bit
(a bench source on a node of its own), which keeps every step of the decision under about 55 ps,
and the alignment run does the same from the rise of `clk` to 16 ns into its first two bits
(`doc/failures.rst`, time step too small in a slow latch decision, and LNA gain after a long off
state).

| bench | what it runs | figures |
|---|---|---|
| `link` | reset, 32 preamble ones, 16 PRBS payload bits at 10 Mb/s, controller in the loop | `lock_pulses`, `tap_error`, `first_tap`, `last_tap`, `locked_tap`, `payload_correct`, `cpu_s` |
| `prbs` | 64 PRBS bits at tap 8, 30 mVpp EMF unless `--amplitude` gives another, each decision with a guarded step | `bits_correct`, `one_level_mv`, `zero_level_mv`, `cpu_s` |
| `model` | block runs for the model's parameters, then the same pulses at taps 5 to 11 on the model and the whole receiver | `error_pct`, every parameter, `conversion_v_per_vs`, `cm_drop_mv` |
| `rtl` | `acq` in Verilator around the model, 116 cases (each case line the same as in an Icarus run of the bench, compared once) | `failures` |
| `reset` | `acq` in Icarus, every input known, reset asserted and released | `unknowns` |
| `flow` | reads the flow's reports in `build/flow` | `route_violations`, `setup_slack_ns`, `hold_slack_ns`, clock-to-output |
| `power` | one bit and one zero bit at 1 Mb/s | `avg_uw` and the LNA, bias and dynamic shares, template-switch charge in and out of the template |
| `off` | `en` low with `clk` high after a launched edge, then with `clk` low | `ratio_pct` (the larger of the two against the LNA's on current) |
| `offset` | integrator and latch, trip found by 7 halvings and taken as the mean integrator output of the two runs that bracket it, 30 seeds | `offset_mv` |
| `mixint` | bias, LNA, correlator and latch after a 1 us off time | `rate_mv_ns` (tap 0), `rate_settled_mv_ns`, `gate_step_abs_mv`, `cm_drop_mv` |
| `startup` | the bias after 1 us and 10 us supply ramps and with `en` toggling | `failed_starts`, start times |
| `stability` | each loop of `benches/loops.toml` (the `vbmix` replica loop, the self-biased core of its reference and the LNA's load-gate loop), broken at one device terminal with `en` high and low: Tian's two AC runs, then a 1 mV step in the probe | `phase_margin_deg` (least over the loops), and for each loop its DC gain, unity-gain frequency, margin, settling time and swings past the settled value |
| `sequencing` | taps 0, 8 and 15, three bits each | `early_lclk` |
| `lna_ac` | LNA loaded by `mixint`, source network | `gain_min_db`, headroom of input and cascode devices |
| `noise` | `.noise` of the LNA loaded as in `lna_ac`, through the source network, on its steady bias point (an estimate, as ngspice has no periodic noise analysis), and an rppd and an rhigh alone held to 4kT Re(Z) | `nf_400_db`, `nf_max_db` and where it lies, noise and gain from the EMF at 400 MHz, the resistors' noise ratios |
| `lna_settle` | two copies of the LNA, its bias and the correlator: from power-up, the third enable after a 1 us off time; from a long off state (the operating point with `en` low), the first three enables at 1 Mb/s, each over every cycle from 5 ns to the fall of `en`, against the same copy 120 ns into a final long enable; the integrators are held in precharge, so no latch loads them | `gain_error_db` (the worst of all), `duty_error_db`, `long_off_error_db`, `first_error_db` to `third_error_db`, `wake_cold_ns`, `gate_step_mv`, `vbn_off_mv` |
| `taps` | delay line, all 16 taps | `delay_ps`, `tap0_ps`, `clear_ps` |
| `latch`, `tmplgen`, `seq_check` | block checks | trip point, kick, decision time, template width, strobe order |
| `latch_contrib` (outside CI) | each latch device's VT shifted by its mismatch sigma | offset contributor table (`make contrib`) |

## Packages

The Python packages are numpy, scipy, matplotlib and pytest, from `requirements.txt`. ngspice,
xschem, Verilator, Icarus Verilog, Magic, OpenROAD-flow-scripts and the IHP kit come with the
machine.
