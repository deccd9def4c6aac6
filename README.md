# haber-lume

haber-lume is the post-equalizer and data slicer of a visible-light receiver in IHP SG13G2. A white LED limits the TIA's differential output to a bandwidth between 0.7 and 5 MHz. haber-lume cancels that pole with a Gm-C lead whose zero is set by a 3-bit code, widens the bandwidth at least eightfold and slices the result into CMOS bits at 100 Mb/s, from -40 to 105 C on a 1.14 to 1.32 V supply. A calibrated mode shorts the input and trims the chain's offset out with a 7-bit current DAC. Every block is transistor level on sg13_lv MOS, rppd and cap_cmim. A controller in synthesisable SystemVerilog, `haber_lume_ctrl`, runs the calibration and trains the code from a PRBS7 preamble by measuring each code's eye.

```
 inp,inn ─► cal_mux ─gp,gn─► sf_buffer ─ap,an─► lead: gm1 + Ca(code) + 12 x gm2 ─eqp,eqn─► post_amp ─op,on─┬─► slicer ─► dout
 0.9 V CM   cal high:         NMOS followers     H(s) = (gm1 + sCa) / (gm2 + s(Ca + Cp))     gain ~10      │   preamp, gain stage,
 cal ─────► both take inp                        zero gm1/Ca, pole gm2/(Ca + Cp)                           │   push-pull, inverter
 code[2:0] ──► cap_bank (1.59 pF + k x 1.4 pF a side)                                                      │
 trim_sign, trim[6:0] ──► trim_dac: sign and magnitude, about 0.1 uA a step into op or on ─────────────────┘
 gm_core: 13 gm_unit, eqp,eqn CMFB, constant-gm bias_gen with start-up; it biases every other block

 haber_lume_ctrl (bit clock, dout, cal_req, train_req, code_in) ──► code[2:0], cal, trim_sign, trim[6:0]; busy, done, fail, eye_lsb
```

The Gm-C lead's zero gm1/Ca cancels the channel pole and its pole gm2/(Ca + Cp) becomes the new bandwidth. Because gm2 is twelve copies of the gm1 unit, the widening is 12 Ca/(Ca + Cp), a ratio of matched parts that the process corner hardly moves. The Gm-C lead's DC gain of 1/12 is partly restored by post_amp.

## Results

Every figure below comes from the `.ci/run` on a clean clone of commit 5f4c7ec, except the controller's power (`make flow-power` on the RTL as committed with it) and the dies of `make yield` (`doc/yield.rst`, an older record). gm_core is simulated as its extracted layout (capacitance only, from `signoff extract`), and the other blocks as schematics with estimated wire loads. signoff's own table calls every row "met on the schematic" because the configuration is of kind models and not every block is drawn, but the cells file of each run starts with "gm_core, extracted by Magic". `loops` and the reference of `startup` rebuild parts of gm_core from its schematic subcircuits and print so, as do the input ranges of `headroom`. The rows of `training` run the Verilog-A model with parameters from the same netlists. Corners are tt (1.2 V, 27 C), ss_hot (1.14 V, 105 C), ss_cold (1.14 V, -40 C), ff_cold (1.32 V, -40 C) and ff_hot (1.14 V, 105 C), with rppd and cap_cmim at their worst case on the slow corners and their best case on the fast ones.

| Figure | Limit | tt | Worst, corner |
|---|---|---|---|
| Equalized bandwidth over channel pole, codes 0 and 7 | at least 8x | 9.60x, 10.78x | 8.98x, ff_cold code 0 |
| Peaking, codes 0 and 7 | at most 1 dB | 0 dB | 0 dB |
| Zero error against 50 uS / (2 pi Ca), all codes | at most 30% | 2.5 to 4.1% | 25.7%, ff_cold code 0 |
| Bit errors, PRBS7 at 100 Mb/s through the 5 MHz channel | 0 | 0 | 0 at every corner |
| Bits right over one PRBS7 period | 127 | 127 | 127 at every corner |
| Supply power while receiving | at most 2.8 mW | 2.02 mW | (tt only) |
| Slicer delay at 10 mV overdrive from the full opposite level (schematic) | at most 3 ns | 1.48, 1.57 ns | 1.83 ns, ss_hot |
| Input-referred offset sigma, 30 fixed-seed samples | at most 18 mV | 14.7 mV | (tt only) |
| Input common-mode headroom (ap,an; eqp,eqn; op,on) | at least 50 mV | 226 mV | 107 mV, ff_hot (op,on) |
| Phase margin of every loop (gm_core and the trim reference rebuilt from their schematics) | at least 60 deg | 78.4 deg | 77.8 deg, ff_cold |
| Start-up settling after 1 us and 100 us supply ramps | at most 5 us | 2.9 us | 3.64 us, ss_cold |
| Overshoot of the Gm-C lead's step through the channel, codes 0 and 7 (project row) | at most 10% | 1.8% | 3.7%, ss_cold |
| Overshoot of the eqp,eqn common mode after a current step (project row) | at most 10% | 0.1% | 0.3%, ss_cold |
| Verilog-A model against the equalized bandwidth, codes 0 and 7 | at most 15% | 0.54%, 0.56% | 1.44%, ff_hot code 0 |
| Q, half the op,on eye over its rms noise from 1 kHz to 1 GHz (project row) | at least 7 | 17.4 | 11.8, ff_hot |
| Error rate that Q gives for Gaussian noise (estimate) | | 2e-68 | 2e-32, ff_hot |
| Vds above Vdsat of the post_amp's tail, pair and cascodes and of every bias mirror that sets a block's current (project row) | at least 50 mV | 79.8 mV | 60.4 mV, ff_hot (post_amp pair) |
| Stretch: bit errors at 200 Mb/s | 0 | 0 | (tt only) |
| Stretch: tenfold equalization | at least 10x | 9.60x | 8.98x, missed |
| Trim step at the input, codes -16 to 16 (project row) | at most 1.5 mV | 1.07 mV | 1.24 mV, ss_cold |
| Trim full scale, op,on's shift over the small-signal gain (project row) | at least 110 mV | 133 mV | 121 mV, ff_cold |
| Trim step's change from -40 to 105 C (project row) | at most 10% | 3.7% | (tt only) |
| Residual offset after the calibration search, sigma of 30 samples, quantization only (project row) | at most 1 mV | 0.68 mV | (tt only) |
| Noise that a 16-sample vote leaves at a search decision (estimate) | | 0.72 mV | 0.83 mV, ff_hot |
| cal_mux gate resistance at 0.85 and 0.95 V, both modes (project row) | at most 200 ohm | 85 ohm | 106 ohm, ss_cold |
| trim_dac's capacitance on op and on at 100 MHz, codes 0 and +/-127 (project row) | at most 5 fF | 3.3 fF | 4.2 fF, ff_hot |
| trim_dac's supply current (project row) | at most 50 uA | 31.5 uA | 33.2 uA, ff_cold |
| trim_dac's smallest step, nominal and 30 samples (project rows) | above 0 | 0.98 LSB | 0.82 LSB, tt sample 1 |
| Input-referred rejection of vdd at op,on from 10 kHz to 10 MHz, worst of trim codes 0 and +/-127 (`psrr`, project row) | at least 34 dB | 42.3 dB | 34.1 dB, ff_hot (-127) |
| The same from 10 to 100 MHz (printed beside it, no row) | | 42.7 dB (53.3 dB at trim 0) | 29.0 dB, ff_hot (-127) |
| Dies with bit errors under 20 fixed-seed samples, before and after calibration (`make yield`, older record) | | 1 of 20, 0 of 20 | 2 of 20, 0 of 20 (ff_cold) |
| Controller testbench, failing cases against the chain's stand-in (`ctrl_tb`; one listed miss apart) | 0 | 0 of 23 | |
| Controller setup and hold slack at 200 MHz, slow and fast logic corners, 5% derate (`ctrl_flow`) | at least 0 ns | | 0.450 ns setup (slow), 0.077 ns hold (fast) |
| Controller power at 100 MHz, typical, busy and idle (`make flow-power`, vectorless estimate on the routed block) | | 3.3 mW, 0.25 mW | |
| Controller routing DRC and antenna violations (`ctrl_flow`) | 0 | 0, 0 | |
| Residual after the controller calibrates the worst die of `make yield` (seed 14) on the transistor chain through d_cosim, seeded noise (`cal_loop`, project row) | at most 2 LSB | 0.17 LSB | 0.44 LSB, ss_cold |
| op,on's rms in the calibration transient over its `.noise` rms (`cal_loop`, project row) | 0.95 to 1.05 | 0.983 | 0.974, ff_cold |
| Code that training chooses on the model through the 5 MHz channel, worst die's offset (`training`) | | 0 | 1 at ff_cold and ff_hot, the widest eye there |
| Errors over a PRBS7 period after training, 5 MHz channel at every corner and 1 MHz at tt (`training`, `training_slow`, project rows) | 0 | 0, 0 | 0 |
| Chosen code's eye short of the widest code's (`training`, `training_slow`, project rows) | at most 2 LSB | 0, 0 | 0 |

The eye at the slicer input (op,on) over the counted period is 62 mV high and 0.98 UI wide at tt, and 44 mV and 0.93 UI at ff_hot, the smallest; dout is 0.98 UI wide at tt and at least 0.90 UI at every corner (`ber`). The rms noise at op,on is 1.78 mV at tt (2.28 mV referred to the input) and 1.53 to 1.99 mV over the corners, from a `.noise` run of the same netlist, code and corner (`doc/datasheet.rst`, Noise and error rate). The post_amp's gain is 11.1 at tt and 10.3 at ff_hot, where it was 7.45 before its cascode bias was hung from the pair's source (`doc/notes/post_amp_hot_headroom.rst`). The drawn gm_core passes its own `signoff run signoff/gm_core.toml` (zero DRC errors, LVS match, unit gm 41.6 to 55.6 uS over the corners, both planted faults caught) and is described in `doc/gm_core_layout.rst`. Its extracted Cp is about 10% below the schematic's (`doc/trade.rst`).

`time bash .ci/run` on a clean clone of commit 5f4c7ec, with an empty HOME, took 23.1 minutes on 8 cores and 163 CPU-minutes (160.2 user and 2.9 system), against 33.0 minutes and 203.3 CPU-minutes on commit 74dd046. The same netlists took 27.8 minutes and 196 CPU-minutes (192.6 user and 3.5 system) on a clean clone of commit 7d8e041, and 24.5 minutes and 171 CPU-minutes (168.3 user and 3.1 system) on a clean clone of commit 41d4181, both with an empty HOME; on 7d8e041 every bench of a minute or more took 4 to 50% more thread time than on 5f4c7ec. The datasheet's table and plots regenerated from either run folder are identical to those of 5f4c7ec. The cause of the spread was not traced, and it is wider than the margin to the plan's 25 minutes (`signoff/pending`, ci_wall_time). Each bench's time below is the spans of its job folders added up (`python3 -m haber_lume.run_cost build/signoff/haber_lume`); the 74dd046 column recorded only its ten largest benches. How each transient's step and each sweep was chosen, with the figures before and after at every corner, is in `doc/simulation_cost.rst`.

| Bench | Jobs | Minutes on one thread, 74dd046 | Minutes on one thread, 5f4c7ec | Minutes on one thread, 41d4181 | Longest job on 41d4181 (min) |
|---|---|---|---|---|---|
| `cal_loop` | 5 | 31 | 42.4 | 44.6 | 10.8 |
| `ber` | 6 | 56 | 22.3 | 22.0 | 4.0 |
| `trim` | 35 | 27 | 18.6 | 21.6 | 1.5 |
| `steps` | 5 | 12 | 11.7 | 13.6 | 3.0 |
| `training` | 5 | 11 | 11.6 | 11.8 | 2.7 |
| `eq_ac` | 40 | 12 | 10.7 | 9.6 | 0.4 |
| `model` | 5 | 7 | 6.4 | 6.8 | 1.7 |
| `ctrl_flow` | 1 | 6, on two threads | 6.5 | 6.6 | 6.6 |
| `fault dead_startup` | 5 | not recorded | 5.3 | 6.5 | 1.4 |
| `startup` | 5 | 9 | 5.4 | 5.4 | 1.2 |
| `fault trim_sign_reversed` | 5 | not recorded | 3.7 | 4.5 | 1.3 |
| `offset` | 30 | 6 | 3.9 | 4.0 | 0.2 |
| `loops` | 5 | not recorded | 4.0 | 3.6 | 0.9 |
| `trim_dac` | 35 | not recorded | 2.6 | 2.8 | 0.1 |
| `training_slow` | 1 | not recorded | 2.0 | 2.4 | 2.4 |
| `psrr` | 5 | not recorded | 1.8 | 1.6 | 0.4 |
| `headroom` | 5 | not recorded | 1.4 | 1.3 | 0.3 |
| `fault gm1_uncrossed` | 10 | not recorded | 1.1 | 1.1 | 0.1 |
| `slicer` | 5 | not recorded | 0.7 | 0.7 | 0.1 |
| `ctrl_tb` | 1 | not recorded | 0.0 | 0.0 | 0.0 |
| `fault ctrl_steady_low_locks` | 1 | not recorded | 0.1 | 0.0 | 0.0 |
| `cal_mux` | 5 | not recorded | 0.0 | 0.0 | 0.0 |
| total | 220 | | 162.3 | 170.6 | |

The datasheet, with the electrical characteristics of every corner, the response, code and eye plots and the pins, is `doc/datasheet.rst` (`make datasheet` regenerates its plots and table from a signoff run).

The sweeps outside CI are recorded in `doc/crossings.rst` and `doc/yield.rst`. Every row of the specification is met at the two crossings that are not corners (`make crossings`), with Q = 13.1 and 21.2. The project row amp_headroom is missed at ss_hot_fast_rc by the slicer's tails (21.6 and 44.5 mV), which `signoff/pending` lists. Under 20 fixed-seed mismatch samples on the present design, seed 14 loses bits untrimmed at tt and at ff_cold and seed 2 at ff_cold, and no sample at either corner loses a bit after calibration. The search found trim codes from -23 to 33 and left residuals of 0.68 mV sigma at tt and 0.60 mV at ff_cold. Calibrated at 27 C and read at -40 and 105 C with the same code, the residual grows to 3.0 mV sigma and 5.4 mV at worst, mostly the chain's own offset moving with temperature (`make yield`, `doc/yield.rst`, whose static-offset margins are older and predate the headroom repairs). No row of the specification holds these shares.

The Verilog-A model of the chain (`model/haber_lume.va`, `doc/model.rst`) takes its parameters at each corner from runs on the same netlists, the trim step and the slicer's range and pole included, and follows the extracted chain's equalized bandwidth within 1.5% at codes 0 and 7 once the bank's switch resistance is modelled (`model` bench). In its noiseless code map some code receives 100 Mb/s at every corner through channel poles of 1 MHz and above, but none at 0.7 MHz or below, where 50 Mb/s is, and a PRBS15 period through the 5 MHz channel at ff_cold has no error (`make code-map`, `make long-pattern`, `doc/code_map.rst`). Through 1 and 1.4 MHz at 100 Mb/s, and through 0.7 and 0.5 MHz at 50 Mb/s, the widest eye at op,on is small against the chain's own noise there, so those channels lose bits on a chip (the datasheet's *Operating modes*). The transistor chain through the 0.7 MHz channel at tt counts the same 20 errors in 127 bits as the model.

## Running it

Two commands do all set-up on a fresh machine of the project's kind (they make a Python virtual environment in `build/venv` with numpy, scipy, matplotlib and pytest, compile the model and draw gm_core):

```
make chain      # main job: the whole chain at tt, PRBS7 at 100 Mb/s, bits right, power and eye
make test       # tests: pytest, then signoff run on every configuration at once, then signoff/pending
```

`make ctrl-tb` runs the controller's Icarus testbench alone, and `make flow` places and routes the controller under `build/flow` (`make flow-png` then draws `doc/controller_layout.png`). The controller expects a repeated PRBS7 preamble (x^7 + x^6 + 1) at 100 Mb/s during training. It takes cal_req and train_req from the third rising clock edge after rst_n rises. Calibration takes 441 bits and calibration with training 12,698 to 15,913 bits, 159 us at most at 100 Mb/s (`doc/controller.rst`). The closed loops run in CI: `training` trains the Verilog-A model through the controller in d_cosim at every corner through the 5 MHz channel (`training_slow` through the 1 MHz channel at tt), and `cal_loop` lets the controller calibrate the transistor chain, on the worst die of `make yield` with seeded noise, at every corner (`doc/training.rst`, `doc/cal_loop.rst`). `make training-map` records training through every channel from 0.7 to 5 MHz at every corner beside each channel's code map, and `make cal-loop` calibrates more dies.

Two longer sweeps run outside CI and keep their output under `build/`: `make crossings` runs each block's shortest bench at the crossings of the corners (slow and cold, fast and hot at 1.14 V, passives against transistors), and `make yield` counts bit errors under fixed-seed mismatch at tt and ff_cold beside each sample's offset, before and after the calibration search on the same die, and reads the residual of the tt samples again at -40 and 105 C. Their records are in `doc/crossings.rst` and `doc/yield.rst`. `make code-map` (with `MAP_BITRATE` and `MAP_CORNERS`) and `make long-pattern` run the model's records, kept in `doc/code_map.rst`.

`make test` first draws gm_core (`make layout`, KLayout with the kit's PCells) into `build/gds/gm_core.gds`, which `signoff/gm_core.toml` checks for DRC and LVS and whose extracted netlist its `unit` bench simulates. The drawing is described in `doc/gm_core_layout.rst`.

`make test` is what CI runs (`.ci/run`). The project needs these tools on the machine, which the chip image provides: ngspice 45 with OSDI, OpenVAF (`make model` compiles `model/haber_lume.va` into `build/model/`), KLayout, Icarus Verilog, Yosys with slang, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `.ci/run` installs Debian's Icarus Verilog where the machine has none, and stops with a message when any other of these is missing. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. Every row of the specification is met, and so are the project's own rows and the five locked rows of the controller. The pending list names the project's open items: the drawn core's eqp,eqn wiring, which is over its budget and out of reach after three recorded attempts (`doc/notes/gm_core_eq_coupling.rst`), the tenfold stretch row (`doc/trade.rst`), the slicer's tails at the ss_hot_fast_rc crossing (`doc/crossings.rst`), budgets of the plan that are missed without a row failing: the post_amp's output pole (202 to 257 MHz against 250 MHz), the follower's output resistance at ss_cold (155 against 150 ohm) `cal_loop`'s CPU (6.2 to 9.8 minutes a corner against about five) and CI's wall time (23.1 to 27.8 minutes over three runs of the same netlists against 25), the supply rejection from 10 to 100 MHz at full-scale trim (29.0 dB at ff_hot against 50.7 dB at trim 0), the ff_hot code of `cal_loop`, which moved by one step when its step was halved (`doc/simulation_cost.rst`), and the five misses of `make training-map`. Both configurations end SIGNOFF PASS in the run above.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | One block a file: `sf_buffer`, `cap_bank`, `gm_unit`, `bias_gen`, `gm_core`, `post_amp`, `slicer`, `cal_mux`, `trim_dac` and the top `haber_lume` |
| `benches/` | ngspice decks: `eq_ac`, `ber`, `ber_noise`, `slicer`, `offset`, `headroom`, `loops`, `startup` (with `startup_reference`), `steps`, `amp_gain`, `trim_search`, `trim_steps`, `trim_tempco` for the calibrated mode, `cal_mux` and `trim_dac` for those blocks alone, `psrr` for the chain's supply rejection at trim codes 0 and +/-127, `unit` for the drawn core, `model_parts`, `model_ac`, `model_ber`, `model_decision` for the model, `training` and `cal_loop` (with `cal_loop_noise` and `cal_loop_residual`) for the closed loops, and `ctrl_cosim.inc`, the controller's d_cosim bridges |
| `model/` | `haber_lume.va`, the Verilog-A model of the chain |
| `haber_lume/` | Measurement code (raw reader, lead fit, bandwidth, peaking, PRBS error count), the drivers of the command benches (`eq_ac`, `ber` with its noise run and its calibrated form, `headroom`, `steps`, `startup`, `model`, `code_map`, `trim`, `ctrl_tb`, `training`, `cal_loop`), the controller's compile for d_cosim (`cosim`), the records of `make training-map` and `make cal-loop`, the datasheet script, and `run_cost`, which gives each bench's thread time from a signoff run folder |
| `signoff/` | `haber_lume.toml`, the copied locked limits and `pending` |
| `layout/` | `gm_core.py`, the KLayout script that draws gm_core from the kit's PCells (`make layout`), and the script of its picture (`make layout-png`) |
| `sweeps/` | Configurations of the sweeps outside CI (`crossings.toml`, `yield.toml`, `cal_loop.toml`), which include `signoff/haber_lume.toml` |
| `rtl/` | `haber_lume_ctrl.sv`, the controller |
| `tb/` | The controller's Icarus testbench `ctrl_tb.sv`, the chain's behavioural stand-in `chain_standin.sv`, and `ctrl_cosim.sv`, the controller with a PRBS7 transmitter and both bit clocks for d_cosim |
| `flow/` | The controller's OpenROAD flow: `config.mk`, `constraint.sdc`, the flow's hook scripts, `ctrl_flow.py` (`make flow`) and `ctrl_png.py` |
| `tests/` | pytest cases, project-written inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review table, the Cp and offset trade, the drawn gm_core, the model, the controller, the closed loops (`training.rst`, `cal_loop.rst`), the simulation cost of CI (`simulation_cost.rst`), the crossings, yield and code-map records, and notes on design failures |

## Benches

`eq_ac` and `ber` need a figure from one simulation before the next can start. `eq_ac` first fits the code's zero to the complex lead response, then puts the RC channel's pole exactly there and measures the chain from the channel's source to op,on. `ber` fits the zeros of all eight codes, takes the one nearest the 5 MHz channel, and counts errors over the second PRBS7 period. At the same code it runs `.noise` with the source held at its common mode and the source and channel resistors noiseless, integrates the density at op,on from 1 kHz to 1 GHz, and prints the Q factor, half the eye height over that rms noise. It fails if the post_amp's rppd loads show no thermal noise. `steps` fits the zeros of codes 0 and 7 the same way, puts the channel's pole there and steps the source by one bit, then steps the eqp,eqn common mode with equal currents into both nodes. It prints the overshoot and 2% settling time of each, which show the drawn core's own loops closed, since `loops` opens them on a core rebuilt from its schematic. `headroom` prints the input ranges of the gm units and the slicer against the chain's common modes, then reviews every MOS device of the chain at its operating point (the extracted gm_core included, its devices found by their nets). It writes each device's Vds, Vdsat and role to `op_review.csv` in its run folder, prints the worst margin of each block and role, and prints `amp_margin_mv` for the post_amp's tail, pair and cascodes and every bias mirror that sets a block's current. Each is a signoff command bench whose Python driver runs the plain decks `benches/eq_ac.sp`, `benches/ber.sp`, `benches/ber_noise.sp`, `benches/headroom.sp` and `benches/steps.sp` with the corner's models. `trim` runs the calibrated mode's decks on the whole chain at DC. In a nominal run it takes the trim step from the trip points at codes -16 and 16, the full scale from op,on at codes -127 and 127 with cal high over the small-signal gain, the step again at -40 and 105 C at tt, and the input noise with cal high from a `.noise` run, with what a 16-sample vote leaves of it, both printed as estimates. In a mismatch sample it runs the successive-approximation search in one ngspice run (the sign at code 0, then the magnitude from the MSB, one operating point a decision) and prints the residual with the found code and `op_first_bit_mv`, which pairs the die with `offset`'s. Each trip point is found on a coarse pass and then read on the fine grid over the coarse interval that holds the crossing, so it falls between the same two grid points as on a whole fine sweep, and the residual is first swept over +/-2.4 mV of its grid. The design and its rows are in `doc/calibrated_mode.rst`. `startup` solves the chain without its start-up circuit once at its operating point (`startup_reference.sp`) and passes its bias current and common modes to the ramp deck as parameters, so the reference is not carried through both ramps. A quantity that never enters its band is given the time from 90% of the supply to the end of the run as its settling time, which fails the row. The other benches are plain decks. `amp_gain`, outside CI, prints the post_amp's gain and output pole in the chain at each corner.

The reference design is the Gm-C post-equalizer in *An Adaptive Gm-C Filter Based Post-Equalizer for Wide-Band Visible Light Communication Systems* (E. Haydar, M.S. thesis, Bogazici University, 2022), whose post-layout figures (Table 3.5) show at least 11.7x equalization over the same eight zeros.
