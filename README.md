# binbal

binbal is a wideband balun-LNA hard macro in IHP SG13G2 for a multi-standard receiver. It takes a 50 ohm single-ended antenna input from 0.3 to 6 GHz and drives a passive mixer quad differentially. A current-reuse shunt-feedback stage makes the input match and most of the gain, and an active balun after it, a source follower and a common-source stage on one shared gate, makes the differential output. Because both balun devices are driven at their gates, the first stage sees a high impedance instead of the 1/gm of a common-gate input. A power-down pin cuts the bias and clamps every gate, and the macro wakes up within a defined time for duty-cycled listening.

```
                   +------ RF ------ LF (off core) ------+
                   |                                     |
 RFIN -- CIN -- LG +-- MN1 gate                          |
      (LG off core)|        MN1/MP1 inverter ------------+-- X -- CB -- G --+-- MCS -- OUTP  (RD to VDD)
                   +-- CP -- MP1 gate                                       |   source: RS + CSB to VSS, sink MCN
                             ^ RP from VBP                                  +-- MSF -- OUTN  (sink MSN)
                                                                            ^ RB from VBG
 IREF -> binbal_bias -> VBN, VBP, VBG -> rppd feeds -> gates
 PD   -> PD buffer -> clamps on the bias lines and the gates
```

## Results at the typical corner

Every figure below is from the schematic (SG13G2 transistors, rsil, rppd and cap_cmim from the kit, with estimated wire loads and cap_cmim bottom plates, inductors as Q = 8 models), made by `make sim` at tt (27 C, 1.2 V) before the core was drawn. The figures at every corner are in the [datasheet](doc/datasheet.rst). Since the core is drawn, `make sim` simulates its extracted netlist instead, and the figures from it are in the section on the layout below.

| Figure | Value at tt | Limit | Bench |
|---|---|---|---|
| Gain, Vdiff over half the source EMF, least from 0.3 to 6 GHz | 13.3 dB (17.7 dB at 2.4 GHz) | at least 10 dB | `ac` |
| Noise figure, greatest from 0.3 to 6 GHz | 4.25 dB (at 0.3 GHz) | at most 5.5 dB | `noise` |
| S11, greatest from 0.3 to 6 GHz | -10.6 dB (at 0.3 GHz) | at most -7 dB | `sparam` |
| Amplitude imbalance at 6 GHz | 0.35 dB | at most 2 dB | `ac` |
| Phase error at 6 GHz (stretch) | 7.2 degrees | at most 6 degrees | `ac` |
| mu, least from 0.1 to 30 GHz | 1.26 | at least 1 | `sparam` |
| Wake-up from PD release | 36 ns | at most 100 ns | `tran` |
| Transient gain of a 2.4 GHz tone at -40 dBm | 17.7 dB | at least 10 dB | `tran` |
| Gain after a supply ramp with PD low | 17.7 dB | at least 10 dB | `startup` |
| Active power | 16.4 mW | at most 23 mW | `tran` |
| Supply current in power-down | 0.10 uA | at most 10 uA (at ff_hot) | `powerdown` |
| IIP3 at 2.4 GHz (stretch) | -6.7 dBm | at least -10 dBm | `iip3` |
| Least vds - vdsat of the saturated devices | 107 mV | at least 50 mV (project row) | `op` |

## Layout

The core (binbal_core: input stage, balun, power-down switches and gate feeds) is drawn by `layout/binbal_core.py`, a KLayout script that places the kit's PCells and draws every wire. The inductors and the bias bank stay off the core. Every device size is in the table at the top of the script, and LVS checks it against the schematic.

![binbal_core layout](doc/img/binbal_core_layout.png)

The transistors sit in rows between the coupling capacitors. Each row has its gate tracks above, its drain tracks over or beside the devices and its source tracks below, all on Metal3, and Metal4 spines join the rows. Every drain finger reaches its track through its own via and a narrow Metal2 stub, and every track ends at its last connection, which keeps OUTN, SC and G light. MSF and MCS are interleaved on the shared gate G as ABBA, in pieces of 45 fingers. MSN and MCN (10 um fingers) are interleaved in two rows of six 15-finger pieces, ABBAAB over BAABBA, so each pair of rows is common-centroid. Every NMOS piece has a substrate tie on each side. MN1 and MP1 sit directly over CB and CP, so the X node and the input node stay short. RD (two 4 um strips) and RS (one 4 um strip) are placed side by side at the right end of the balun row, and the gate feeds lie in the channel on the left, each at the track of the gate it feeds. CIN and CSB, four 62 um plates each (MIM.g allows 5625 um2 in one device), are at the edges.

| Port | Layer | Net |
|---|---|---|
| RFIN | TopMetal1 | CIN top plates |
| LGA | Metal5 | CIN bottom plates, to LG |
| LGB | Metal3 | input node: MN1 gate, RF, CP top plate |
| LFA | Metal3 | RF, to LF |
| LFB | Metal3 | X node: MN1 and MP1 drains, CB top plate |
| OUTP, OUTN | Metal3, Metal4 | balun outputs |
| PD, VBN, VBP, VBG | Metal4 | power-down input and bias lines |
| VDD, VSS | Metal4 | supplies; VSS is the one substrate tap |

The drawn core is 77,163 um2 (`binbal_core.area_um2`), with DRC clean and LVS matched. Magic extracts the wiring as capacitance only, and every finger as its own transistor, so the extracted core has 543 of them. The 400 ns transient of the whole circuit (`signoff sim signoff/binbal.toml tran --corner tt -j 1`) took 347 s at tt, with 17.2 mW and 37.8 ns of wake-up. The figures below are from `signoff sim signoff/binbal.toml ac sparam --corner tt,ss_hot`, on the extracted core with the schematic bias bank.

| Figure | Extracted at tt | Extracted at ss_hot | Limit | Bench |
|---|---|---|---|---|
| Gain, least from 0.3 to 6 GHz | 12.29 dB | 11.17 dB | at least 10 dB | `ac` |
| Amplitude imbalance at 6 GHz | 1.15 dB | 2.33 dB | at most 2 dB | `ac` |
| Phase error at 6 GHz (stretch) | 1.7 degrees | 0.6 degrees | at most 6 degrees | `ac` |
| S11, greatest from 0.3 to 6 GHz | -10.88 dB (at 0.3 GHz) | -14.06 dB (at 4 GHz) | at most -7 dB | `sparam` |
| mu, least from 0.1 to 30 GHz | 1.21 | 1.19 | at least 1 | `sparam` |

The imbalance at ss_hot misses its limit, because OUTN carries 125 fF of wiring against 39 fF on OUTP (see the design note on the balance at 6 GHz).

## Sign-off

`signoff` is a tool this project needs and does not contain. It is installed on the project's machines, and `signoff help` describes it. `signoff run signoff/binbal.toml` runs every bench at the four corners of the locked limits (tt, ss_cold, ss_hot, ff_hot), the 30-sample mismatch run of the imbalance and the planted faults, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which CI prints, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit for each block, with the reason for each size beside the device |
| `benches/` | plain ngspice decks, one for each bench |
| `binbal/` | Python measurement scripts (envelope and wake-up, two-tone intercept) |
| `tests/` | pytest tests of the scripts, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, which `make test` leaves out |
| `layout/binbal_core.py` | the core layout, written to build/gds/binbal_core.gds (never committed) |
| `scripts/plots.py` | the datasheet plots in `doc/img/`, from the bench runs |
| `scripts/crossings.py` | the tables of the crossings record, from the `make crossings` runs |
| `doc/` | datasheet, design review table and design notes |

## Running

| Command | What it does |
|---|---|
| `make sim` | every bench at tt (`CORNER=ss_cold` for another), then a table of the figures |
| `make test` | the script tests, then `signoff run` on every configuration, with the wall time of each |
| `make layout` | the core GDS from the layout script, in a few seconds (`make layout-image` also writes `doc/img/binbal_core_layout.png`) |
| `make plots` | the runs behind the plots, then the PNG files in `doc/img/` (needs matplotlib) |
| `make crossings` | each block's shortest bench at the crossings of process, passives, supply and temperature, recorded in [doc/crossings.rst](doc/crossings.rst); not part of `make test` |

`signoff run signoff/binbal_core.toml` judges the drawn core alone: DRC, LVS, extraction and the transient gain of the whole circuit with the extracted core at the four corners.

The test command of the project is `make test`, which is what `.ci/run` calls after installing the Python packages in `requirements.txt`. ngspice, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff` come with the machine.
