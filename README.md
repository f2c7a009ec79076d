# binbal

binbal is a wideband balun-LNA hard macro in IHP SG13G2 for a multi-standard receiver. It takes a 50 ohm single-ended antenna input from 0.3 to 6 GHz and drives a passive mixer quad differentially. A current-reuse shunt-feedback stage makes the input match and most of the gain, and an active balun after it, a source follower and a common-source stage on one shared gate, makes the differential output. A series peaking inductor between the two keeps the 6 GHz gain up, and each balun output reaches its pin through an on-chip coupling capacitor, so the mixer sets the output common mode on VCM. Because both balun devices are driven at their gates, the first stage sees a high impedance instead of the 1/gm of a common-gate input. A power-down pin opens the reference path, cuts the bias and clamps every gate, and the macro wakes up within a defined time for duty-cycled listening. A second gain setting, selected by LOWGAIN, lowers the gain for strong-signal bands by at least 10 dB at the four locked corners while the input stays matched. A small synchronous controller, binbal_ctrl, drives PD and LOWGAIN from a listen request and a low-gain request, and raises ready a set number of clock periods after it releases PD or changes the gain.

```
                   +------ RF ------ LF (off core) ------+
                   |                                     |
 RFIN -- CIN -- LG +-- MN1 gate                          |
      (LG off core)|        MN1/MP1 inverter ------------+-- X -- LP (off core) -- RLP -- CB -- G --+
                   +-- CP -- MP1 gate                                                              |
                             ^ RP from VBP                                                         |
   G --+-- MCS -- BP (RD to VDD) -- CO -- OUTP     source: RS + CSB to VSS, sink MCN               |
       +-- MSF -- BN (sink MSN)  -- CO -- OUTN     OUTP, OUTN held at VCM through RV               |
       ^ RB from VBG <-----------------------------------------------------------------------------+

 IREF -> switch -> binbal_bias -> VBN, VBP, VBG -> rppd feeds -> gates
 PD   -> PD buffer -> opens IREF, clamps the bias lines and the gates

 clk, rst_n, listen, low_gain, wake_cycles -> binbal_ctrl -> pd -> PD, lowgain -> LOWGAIN, and ready
```

## Results

Every transistor figure below is from the whole circuit with the extracted core (binbal_core, capacitance-only extraction of the drawn layout, with the second gain setting drawn) and the schematic bias bank, with the kit's SG13G2 transistors, rsil, rppd and cap_cmim and the inductors as Q = 8 models. They come from one run of `signoff run signoff/binbal.toml --release` at the four locked corners. That run ended SIGNOFF FAIL only on items that stand in `signoff/pending`: low-gain NF, and the planted faults lowgain_branch and rlp_short, which are not caught (6 of 8 faults caught); without `--release` the same items give SIGNOFF OPEN. signoff labels these figures "schematic", because the bias bank is not drawn. The model's figures come from the Python model with parameters from block runs of the same netlists, and the controller's from its Icarus testbenches and its routed layout. The worst column gives the corner where the row is tightest. The rows of the low-gain setting are under [Second gain setting](#second-gain-setting), and every corner is in the [datasheet](doc/datasheet.rst).

| Figure, high gain (LOWGAIN low) | Extracted at tt | Worst, extracted | Limit | Bench |
|---|---|---|---|---|
| Gain at the coupled pins, Vdiff over half the source EMF, least from 0.3 to 6 GHz | 12.93 dB | 11.06 dB (ss_hot) | at least 10 dB | `ac` |
| Noise figure, greatest from 0.3 to 6 GHz | 4.32 dB | 4.81 dB (ff_hot) | at most 5.5 dB | `noise` |
| S11, greatest from 0.3 to 6 GHz | -11.54 dB | -10.30 dB (ss_cold) | at most -7 dB | `sparam` |
| Amplitude imbalance at 6 GHz | 1.13 dB | 1.55 dB (ss_cold) | at most 2 dB | `ac` |
| Amplitude imbalance at 6 GHz, 30 mismatch samples | 1.17 dB | 1.17 dB (tt) | at most 2 dB | `ac` |
| Greatest amplitude split from 0.3 to 6 GHz | 1.13 dB | 1.55 dB (ss_cold) | at most 2 dB (project row) | `ac` |
| Greatest split from 0.3 to 6 GHz, 30 mismatch samples | 1.17 dB | 1.17 dB (tt) | at most 2 dB (project row) | `ac` |
| Phase error at 6 GHz (stretch) | 2.8 degrees | 3.5 degrees (ss_cold) | at most 6 degrees | `ac` |
| mu, least from 0.1 to 30 GHz, common mode in 25 ohm | 1.033 | 1.030 (ff_hot) | at least 1 | `sparam` |
| mu, least from 0.1 to 30 GHz, common mode in 16 reflections round the unit circle | 1.033 | 1.030 (ff_hot) | at least 1 (project row) | `sparam` |
| Wake-up from PD release | 49.5 ns | 67.4 ns (ss_cold) | at most 100 ns | `tran` |
| Largest gate-feed time constant (GP), -3 dB point of the gate's impedance | 14.9 ns | 17.9 ns (ss_hot) | at most 20 ns (project row) | `feeds` |
| Transient gain of a 2.4 GHz tone at -40 dBm | 16.8 dB | 15.9 dB (ss_hot) | at least 10 dB | `tran` |
| Gain after a supply ramp with PD low | 16.8 dB | 15.9 dB (ss_hot) | at least 10 dB | `startup` |
| Active power | 16.8 mW | | at most 23 mW (tt) | `tran` |
| Supply current in power-down, entered from the active state | 0.39 uA | 5.57 uA (ff_hot) | at most 10 uA | `powerdown` |
| Reference current into IREF in power-down | 0.0013 uA | 0.086 uA (ff_hot) | at most 1 uA (project row) | `powerdown` |
| IIP3 at 2.4 GHz (stretch) | -4.9 dBm | | at least -10 dBm (tt) | `iip3` |
| Least vds - vdsat of the saturated devices | 98.3 mV | 54.5 mV (ss_hot) | at least 50 mV (project row) | `headroom` |
| Worst current in a wire or via cut of the drawn core, over the kit's limit | 0.41 | 0.45 (ff_hot) | at most 0.5 (project row) | `wiring` |
| Worst series resistance of a signal connection in the drawn core, sheets at the corner's temperature | 0.83 ohm | 0.93 ohm (ss_hot, ff_hot) | at most 1 ohm (project row) | `wiring` |
| The same with every cut at the kit's highest resistance | 1.27 ohm | 1.33 ohm (ss_hot, ff_hot) | at most 1.5 ohm (project row) | `wiring` |
| Ring-down of a kick into X, to 1% of its peak | 2.07 ns | 2.50 ns (ss_hot) | at most 5 ns (project row) | `ring` |
| Ready margin: binbal_ctrl (wake_cycles = 10) driving PD, ready after the envelope settles on the second wake | 57.5 ns | 37.9 ns (ss_cold) | at least 0 ns (project row) | `listen` |
| Ready held low after a change of setting, until the envelope settles within 1 dB of its new value | 97.5 ns | 97.1 ns (ss_hot) | at least 0 ns (project row) | `listen` |
| Model gain at 2.4 GHz against the transistors (model) | 0.075 dB | 0.081 dB (ff_hot) | at most 0.5 dB | `model` |
| Model gain at 2.4 GHz against the transistors in low gain (model) | 0.050 dB | 0.072 dB (ss_cold) | at most 0.5 dB (project row) | `model` |
| Model imbalance at 6 GHz (model) | 1.02 dB | 1.43 dB (ss_cold) | at most 2 dB (project row) | `model` |
| binbal_ctrl failed checks, and unknown outputs after reset (Icarus) | 0 and 0 | | 0 | `ctrl_sim` |
| binbal_ctrl setup and hold slack, slow and fast corners with a 5% derate (routed) | | 6.04 ns and 0.092 ns | at least 0 | `ctrl_flow` |
| binbal_ctrl violations left by the router, and antenna violations | 0 and 0 | | 0 | `ctrl_flow` |

Both mu rows read their least value at 0.1 GHz, where the output port behind CO is nearly lossless, so they sit just above 1 whatever the margin at the LP resonance. That margin is the least mu above 1 GHz with the common mode ended round the unit circle, 1.15 at ss_cold (at 30 GHz, with a shorted common mode), read from the same runs by `python3 -m binbal.mixedmode RUN/sparam.txt --start 1e9`. The wiring rows come from the drawn GDS with the operating-point currents of the same run. The drawn core alone is judged by `signoff run signoff/binbal_core.toml --release`: zero DRC errors, an LVS match, 88,592 um2 (`binbal_core.area_um2`), and a transient gain of 15.85 dB at its worst corner (ss_hot), SIGNOFF PASS with its planted fault caught with the extracted core in the whole circuit. The balun's own outputs BP and BN sit near 1.05 V and 0.25 V at tt, and CO blocks them, so OUTP and OUTN sit at the mixer's VCM (0.6 V in every bench). The levels at each corner are in the datasheet.

## Layout

The core (binbal_core: input stage, balun, power-down switches and gate feeds) is drawn by `layout/binbal_core.py`, a KLayout script that places the kit's PCells and draws every wire. The inductors and the bias bank stay off the core. Every device size is in the table at the top of the script, and LVS checks it against the schematic.

![binbal_core layout](doc/img/binbal_core_layout.png)

The floorplan follows what the core's pins join. Along the bottom edge, from the pad side, sit the input coupling bank (CIN, four 62 x 67.5 um plates), the input stage (MN1 in one piece and MP1 in two, in a substrate ring) under CP, RF standing beside CP, the drop of X, the column of the second gain setting, the peaking damper RLP and CB, so that the input node, X, LFA and LPB meet their pins within a few tens of um of the inductor row under the core. The balun column (MSF and MCS, then the two sink rows) stands beside CB with its channel of spines, RS, RD and RDP to the right, and the two output coupling plates (CO, 51.6 um) are stacked at the right edge, where OUTP, OUTN and VCM leave the core. The power-down buffer and clamps sit in a row above CP with the bias pins on the top edge at its left end, under the bias bank, and the degeneration bypass bank (CSB, four 62 um plates) fills the top between them and the output plates. MIM.g allows at most 5625 um2 in one MIM device, so the large capacitors are banks of equal plates.

Sign-off extracts capacitance only, so the wiring is drawn to carry its currents with negligible resistance. Every source and drain finger has its own via stack to a track that is doubled on the metals above, the supplies run on TopMetal1, and the gates of MN1, MP1 and the balun sit on buses of Metal4, Metal5 and TopMetal1, each gate bar with two rows of contacts. No overlapping via arrays place a cut twice. The `wiring` bench reads the GDS and the operating-point currents of its own run at each corner, with the metal sheets at the corner's temperature, and prints the worst current against the kit's limit (`em_ratio_max`), the worst series resistance of a signal connection (`signal_r_max_ohm`) and the same with every cut at the kit's highest resistance (`signal_r_worst_cut_ohm`); the figures are in the results above. Two metal fill-exclusion areas of at most 400 um cover the whole core, so chip fill adds nothing that the extraction does not see.

MSF and MCS are interleaved on the shared gate G as ABBA, in pieces of 45 fingers. MSN and MCN (10 um fingers) are interleaved in two rows of six 15-finger pieces, ABBAAB over BAABBA, so each pair of rows is common-centroid. Every NMOS piece of the input stage, the balun and the sinks has a substrate tie on each side. In the power-down row the small switches share their ties in groups, so MBN2, MCG and MCSN have no tie beside them (the nearest is one or two switches away), which stands open in `signoff/pending`. BP and BN do not run on matched tracks (BP's band track is 4.2 um wide and BN's 3.4 um, and their runs to the plates differ in shape), but their runs are split so that the extraction gives them equal wiring capacitance: BP 61.3 fF and BN 59.9 fF, 1.5 fF apart (summed from the extracted netlist of `signoff run signoff/binbal_core.toml`). 7.18% of the core lies more than 2 um from any shape, against 5% aimed at, which stands open in `signoff/pending` after the three attempts recorded in [doc/attempts/empty_share.rst](doc/attempts/empty_share.rst).

| Port | Edge | Layer | Label at (um) | Net |
|---|---|---|---|---|
| RFIN | left | TopMetal1 | (-0.6, 31.0) | CIN top plates |
| LGA | bottom | Metal5 | (120.0, 0) | CIN bottom plates, to LG |
| LGB | bottom | TopMetal1 | (127.95, 0) | input node: MN1 gate, RF, CP top plate, from LG |
| LFA | bottom | Metal3 | (195.0, 0) | RF, to LF |
| LFB | bottom | Metal5 | (199.5, 0) | X node: MN1 and MP1 drains, to LF and LP |
| LPB | bottom | TopMetal1 | (330.0, 0) | from LP, through RLP to the CB top plate |
| LOWGAIN | top | Metal4 | (127.05, 138.8) | gain setting, high for low gain |
| PD, PDB, VBN, VBP, VBG | top | Metal4 | (128.15 to 134.55, 138.8), 1.6 um apart | power-down input, inverted PD to the bias bank, and bias lines |
| OUTP | right | TopMetal1 | (637.67, 88.6) | CO top plate, the coupled output |
| OUTN | right | TopMetal1 | (637.67, 26.4) | CO top plate, the coupled output |
| VCM | right | Metal3 | (637.67, 2.0) | output common mode, through RVP and RVN |
| VDD, VSS | rails | TopMetal1 | on their spines | supplies; VSS is the one substrate tap |

Every route outside the core carries a wire-load estimate in `cells/binbal.spice`: a kit cparasitic, an Rparasitic and a series inductance of 1 pH/um, with its length taken from the drawn pin to the stated position of its far end (the inductors LG, LF and LP in a row 20 um under the bottom edge, the bias bank 20 um above the top edge at the left end, the mixer 20 um to the right). `tests/test_pins.py` builds the GDS and fails when a pin is not on its edge or lies farther from its far end than its estimate's length.

The drawn core is 88,592 um2 (`binbal_core.area_um2`, 638.27 x 138.80 um), with DRC clean and LVS matched, against the 77,163 um2 that the plan aims at, which stands open in `signoff/pending`. Magic extracts the wiring as capacitance only, and every finger as its own transistor. Bench `tran`, 250 ns of the whole circuit, takes about 4.5 minutes at each corner on one core with this core, and bench `listen`, 342 ns with binbal_ctrl in d_cosim, about 10 minutes. The whole `.ci/run` of a clean clone of commit 150b99a, with an empty HOME on 8 cores, took 24.6 minutes (`signoff run` 19.4 minutes for `signoff/binbal.toml`, which ended SIGNOFF OPEN on the items in `signoff/pending`, and 4.8 minutes for `signoff/binbal_core.toml`, SIGNOFF PASS). The clean-clone run before tran and startup were shortened took 33.6 minutes.

## Second gain setting

LOWGAIN (high for low gain) lowers the gain by at least 10 dB at the four locked corners (tt, ss_cold, ss_hot, ff_hot) while the input stays matched; the datasheet, section "Second gain setting", says where in the operating range it falls short. In a shunt-feedback stage the input resistance is about RF/(1 + A), so the block lowers both: a second feedback branch runs from the input node to X across RF and LF, and a shunt at X runs through MIM plates to VSS. Both ends of the branch sit near 0.67 V, where an NMOS with its gate at VDD hardly conducts at the slow corners, so the branch switch is a transmission gate led by its PMOS. The shunt's switch is an NMOS at the VSS end of its plates. The block is `cells/gain_step.spice`, instanced in binbal_core with IN on LGB and X on LFB, and it is drawn in a column between the X drop and RLP.

| Part | Devices | Size | Role |
|---|---|---|---|
| LOWGAIN buffer | XMLP1 to XMLP3, XMLN1 to XMLN3 | minimum first stage, then 4/2 um | LGN, LGON (NMOS gates) and LGOFF (PMOS gate) |
| Feedback branch | XRFL | rsil 2 x 12 um, about 43 ohm | resistive part of the branch |
| | XCFL | cap_cmim 25 x 25 um, 0.94 pF | carries the feedback past XRFL at the top of the band |
| | XMTP, XMTN | PMOS 148 um, NMOS 8 um | the gate, 15 ohm at ff_hot and 130 ohm at ss_cold |
| Shunt at X | XRSH | rsil 8 x 4 um, 3.5 ohm | series part of the shunt |
| | XCSH1 to XCSH4 | 14 pF in four plates | shunt capacitor, bottom plates on the switch side |
| | XMSH | NMOS 50 um | about 13 ohm at tt |

The rows of the second setting, and the same figures in high gain beside them, from the release run of `signoff run signoff/binbal.toml --release` on the extracted core (signoff labels them "schematic", because the bias bank is not drawn). The least gain in low gain is printed by `ac_low` and has no row of its own.

| Row | tt | ss_cold | ss_hot | ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|
| Gain step, high minus low, least from 0.3 to 6 GHz (`gain_step_min_db`) | 11.83 dB | 10.70 dB | 10.18 dB | 12.29 dB | at least 10 dB | `ac_low` |
| Gain in low gain, least from 0.3 to 6 GHz | 0.66 dB | 0.85 dB | 0.89 dB | 0.24 dB | none | `ac_low` |
| S11 in low gain, greatest from 0.3 to 6 GHz (`low_s11_max_db`) | -11.56 dB | -14.15 dB | -14.47 dB | -9.19 dB | at most -7 dB | `sparam_low` |
| Amplitude imbalance in low gain at 6 GHz (`low_imbalance_6g_db`) | 1.12 dB | 1.55 dB | 1.51 dB | 0.62 dB | at most 2 dB | `ac_low` |
| NF in low gain, greatest from 0.3 to 6 GHz (`low_nf_max_db`) | 11.78 dB | 10.74 dB | 12.76 dB | 12.85 dB | at most 12 dB, open | `noise_low` |
| mu in low gain, least from 0.1 to 30 GHz (`low_mu_min`) | 1.033 | 1.036 | 1.041 | 1.030 | at least 1 | `sparam_low` |
| IIP3 in low gain at 2.4 GHz (`low_iip3_dbm`) | 12.3 dBm | | | | at least 0 dBm (tt) | `iip3_low` |
| Settling within 1 dB after either edge of LOWGAIN (`gain_settle_ns`) | 0.81 ns | 1.03 ns | 0.81 ns | 0.61 ns | at most 100 ns | `gain_switch` |
| Model gain at 2.4 GHz against the transistors, low gain (`model_gain_error_low_db`) | 0.050 dB | 0.072 dB | 0.048 dB | 0.022 dB | at most 0.5 dB | `model` |
| Gain in high gain, least from 0.3 to 6 GHz (`gain_min_db`) | 12.93 dB | 12.53 dB | 11.06 dB | 13.28 dB | at least 10 dB | `ac` |
| NF in high gain, greatest from 0.3 to 6 GHz (`nf_max_db`) | 4.32 dB | 3.91 dB | 4.69 dB | 4.81 dB | at most 5.5 dB | `noise` |
| S11 in high gain, greatest from 0.3 to 6 GHz (`s11_max_db`) | -11.54 dB | -10.30 dB | -10.48 dB | -10.78 dB | at most -7 dB | `sparam` |

The stretch IIP3 in high gain is -4.9 dBm at tt (`iip3`); `iip3_low` reads 14.4 dBm from the lower third-order product and 12.3 dBm from the upper, and takes the worse. The tone's gain in `gain_switch` is 16.8 dB in high gain and 0.6 dB in low gain at tt. The gain settles within about a nanosecond after either edge, because the switches carry no DC and the shunt plates hold their charge. Wake-up, power-down current and active power were run in high gain only; the switches carry no DC, so the second setting does not change the bias. With the wiring of the column the drawn core keeps every connection within the project's bounds (rows `signal_r_max_ohm`, `signal_r_worst_cut_ohm` and `em_ratio_max` in the results above).

NF in low gain misses its 12 dB bound at ss_hot and ff_hot and stands in `signoff/pending`. The balun's noise is referred to the input through the lower gain of the input stage, and every size that held the step at 6 GHz raised mid-band NF about as much ([doc/attempts/low_nf_max_db.rst](doc/attempts/low_nf_max_db.rst)). The transmission gate is not sized to a quarter of the branch at ss_cold, which would take about 300 um and 170 fF on each end. The branch is mostly gate, and the low-gain rows hold at every corner instead (design notes, "Quarter rule for the gate").

In high gain the switches are off, and their capacitance loads the input node and X. `benches/switch_loads.sp` drives a 1 GHz test current into LGB, LFB and LFA in turn and reads all three node voltages. The three-port admittance of the final core less that of the core before the second setting (the main line's layout and cells, extracted alike) gives what the switches, their wiring and the new plates add, since the stage and the off-core inductors cancel between the two. These loads are well over the plan's budget, and the high-gain rows above still hold.

| Node | Added, tt | ss_cold | ss_hot | ff_hot | Budget |
|---|---|---|---|---|---|
| Input node (LGB) | 89.4 fF | 90.2 fF | 88.8 fF | 88.1 fF | 40 fF |
| X (LFB) | 225.0 fF | 230.1 fF | 226.4 fF | 219.5 fF | 60 fF |
| LFA | 0.3 fF | 0.1 fF | 0.2 fF | 0.1 fF | 30 fF |

A further 4.6 to 7.5 fF couples the input node to X. At X most of the load is the off gate (about 80 fF), the shunt switch and the bottom plates of the shunt plates, which X sees through the plates, and the input node sees the gate's other side through XRFL and XCFL.

The column and its plates make the core 88,592 um2 (638.27 x 138.80 um), against 71,242 um2 before and the 77,163 um2 of the plan, and 7.18% of it lies more than 2 um from any shape (7.88% before). Both stand in `signoff/pending`. The fourth plate fills the space over the gate, and the upper plates take the top strip that the column opens, one under the VDD bus and one over it.

The planted fault lowgain_branch draws XRFL at a tenth of its length and is aimed at `low_s11_max_db`. On a patched copy it moved low-gain S11 at ff_hot from -9.19 to -7.23 dB, short of the -7 dB bound, because the gate is most of the branch, so the fault is not caught and stands in `signoff/pending`. The older fault rlp_short (RLP at a third of its length) is no longer caught either. Since the second setting was drawn (about 225 fF more on X and a 106 um LPB route) the least mu with a reactive common mode sits at 0.1 GHz and at 30 GHz, away from the LP resonance, and the release run read the same mu_cm_min with and without the fault. It stays in as a listed miss.

## Sign-off

`signoff` is a tool this project needs and does not contain. It is installed on the project's machines, and `signoff help` describes it. `signoff run signoff/binbal.toml` runs every bench at the four corners of the locked limits (tt, ss_cold, ss_hot, ff_hot), the 30-sample mismatch run of the imbalance and the planted faults, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which CI prints, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block, with the reason for each size beside the device |
| `benches/` | plain ngspice decks, one for each bench |
| `binbal/` | the Python model (`model.py`) and its bench (`model_bench.py`), the measurement scripts (envelope and wake-up, two-tone intercept, compression, ring-down, saturation margins, ready margin, mixed-mode stability in `mixedmode.py`, gate-feed time constants in `feedtau.py`), the wiring bench (`wiring.py`) and the controller's bench and flow commands |
| `rtl/binbal_ctrl.sv` | the power-down controller |
| `tb/` | the controller's self-checking testbench and reset test |
| `flow/binbal_ctrl/` | the controller's configuration, constraints and timing script for the kit's OpenROAD flow |
| `tests/` | pytest tests of the scripts, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, which `make test` leaves out |
| `layout/binbal_core.py` | the core layout, written to build/gds/binbal_core.gds (never committed), with its area and empty share printed |
| `scripts/plots.py` | the datasheet plots in `doc/img/`, from the bench runs |
| `scripts/crossings.py` | the tables of the crossings record, from the `make crossings` runs |
| `scripts/probes.py` | the probe table of the crossings record, from the `make probes` runs |
| `scripts/datasheet.py` | the datasheet tables, from a signoff run's `spec/values.csv` and the op bench |
| `scripts/model_sweep.py` | the model sweep table and plot, from the `make sweep` runs |
| `doc/` | datasheet, design review table, design notes, crossings record, and the recorded attempts at unmet items in `doc/attempts/` |

## Running

| Command | What it does |
|---|---|
| `make sim` | every bench at tt (`CORNER=ss_cold` for another) in one `signoff sim`, side by side on `JOBS` cores (all of them unless set), then a table of the figures |
| `make test` | the script tests, then `signoff run` on every configuration, with the wall time of each |
| `make layout` | the core GDS from the layout script, in a few seconds (`make layout-image` also writes `doc/img/binbal_core_layout.png`) |
| `make datasheet` | the datasheet tables from the last `signoff run signoff/binbal.toml`, with an op run for the DC levels |
| `make plots` | the PNG files in `doc/img/` from the runs of the last `signoff run signoff/binbal.toml` (needs matplotlib) |
| `make cosim` | binbal_ctrl compiled by Icarus for the d_cosim of the listen bench (`make signoff` does it first) |
| `make ctrl-sim`, `make ctrl-flow` | the controller's testbenches, and its OpenROAD flow with timing (below) |
| `make sweep` | the model over temperature and supply at each process (below); not part of `make test` |
| `make crossings` | each block's shortest bench at the crossings of process, passives, supply and temperature, recorded in [doc/crossings.rst](doc/crossings.rst); not part of `make test` |
| `make probes` | ac, sparam and noise with probe capacitors of the second gain setting's switch budget on the input node, X and LFA, at the locked corners and the crossings; `scripts/probes.py` writes `doc/probes_table.rst` from the runs and fails on a crashed run or a missing figure; not part of `make test` |
| `make headroom-mismatch` | the headroom bench over 30 mismatch samples at ss_bcs_hot, recorded in [doc/crossings.rst](doc/crossings.rst); not part of `make test` |
| `make compression` | the input 1 dB compression point at 2.4 GHz at ss_bcs_hot, recorded in [doc/crossings.rst](doc/crossings.rst); not part of `make test` (about 25 minutes) |

`signoff run signoff/binbal_core.toml` judges the drawn core alone: DRC, LVS, extraction and the transient gain of the whole circuit with the extracted core at the four corners.

The test command of the project is `make test`, which is what `.ci/run` calls after installing the Python packages in `requirements.txt`. ngspice (with its Icarus bridge for d_cosim), KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff` come with the machine, and `.ci/run` stops if one is missing.

## Controller

binbal_ctrl (`rtl/binbal_ctrl.sv`) drives PD and LOWGAIN for duty-cycled listening, and is described with its results in [doc/controller.rst](doc/controller.rst). `make ctrl-sim` runs its self-checking testbench and its reset test in Icarus Verilog (`tb/`) and prints `failures` and `unknown_outputs`, in about a second. `make ctrl-flow` runs it through the kit's stock OpenROAD flow scripts (`flow/binbal_ctrl/`, work and results in `build/ctrl_flow/`), times the routed block at the slow and fast corners with a 5% derate, and prints the worst slacks, the router's remaining violations and its antenna violations, in under a minute on two cores. Both are also the `ctrl_sim` and `ctrl_flow` benches of `signoff/binbal.toml`. Icarus Verilog, Yosys, OpenROAD and the flow scripts come with the machine. The flow is taken from `$FLOW_HOME`, or `/opt/orfs/flow` when that is unset.

## Model

`binbal/model.py` is a small-signal model of the whole LNA in both gain settings: the shunt-feedback stage with the gain step, the two balun halves on their shared gate, the noise of both, and a wake-up budget. Its bench `model` (`binbal/model_bench.py`) cuts the balun, the input stage and the bias bank out of the simulated netlist and runs each alone at the corner for every parameter (device operating points, passives, bias lines, and the gain's sensitivity to each gate's level), then runs the whole circuit in AC and prints the model's gain at 2.4 GHz in each setting beside the transistors', so `make layout` must come first:

```
signoff sim signoff/binbal.toml model --corner tt
```

The specification's row model_gain_error_db holds the two within 0.5 dB in high gain, the project row model_gain_error_low_db does the same in low gain, and the project row model_imbalance_6g_db holds the model's 6 GHz imbalance to 2 dB, which the planted fault rd_narrow_model breaks. `make sweep` (outside CI, about 3 minutes on two cores) runs the model from -40 to 85 C and 1.08 to 1.32 V at tt, ss and ff, and writes `doc/model_sweep.rst` and `doc/img/model_sweep.png`. The equations, the source of each parameter and the agreement at each corner are in [doc/model.rst](doc/model.rst).
