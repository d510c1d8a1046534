# dunlin-quad

dunlin-quad is a 2.4 GHz zero-IF receiver front end for the radio of a BLE and IEEE 802.15.4 transceiver in SKY130 at 1.8 V. A 50 ohm antenna drives a push-pull, inductively degenerated LNTA. Its RF current is commutated by a four-phase passive mixer into two fully differential TIAs, which give the I and Q baseband voltages. The mixer is clocked by a Windmill divider that makes four 25 % phases from a differential LO at twice the RF. A constant-gm bias sets every current. The architecture follows Thijssen et al., "2.4-GHz Highly Selective IoT Receiver Front End With Power Optimized LNTA, Frequency Divider, and Baseband Analog FIR Filter" (IEEE JSSC), carried from 22 nm FDSOI at 0.7 V to SKY130 at 1.8 V.

```
            vdd -- Lsp -+                       p0 p90 p180 p270
                        |                       +--+---+---+---+--+
rfin -+- Lg -- rfg -- [lnta] -- Cc -- rfmix -- [mixer] - bip,bin - [tia I] - bbip,bbin
   Cpad,Cesd            |                       |       bqp,bqn - [tia Q] - bbqp,bbqn
                  vss - Lsn +                   +-- [divider] -- lop, lon (4.80 to 4.97 GHz)
                                 [bias]: vbn to lnta, vbp and vcm to both tia
```

## Results

Every figure below comes from one whole `make test` on a clean clone (`bash .ci/run` with an empty HOME, 56.3 minutes of wall time on 8 cores, with `make envelope` and `make restart` running at low priority beside it). Both configurations ended SIGNOFF OPEN: every unmet row is on the pending list. The divider and mixer switches are simulated from the C-only extraction of the drawn lo_core, and the bias, LNTA and TIAs from their schematics (signoff prints these rows as "met on the schematic" because of the cells that stay schematic). Model figures come from the model bench, whose parameters come from block simulations of the same run. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -20 C). The datasheet describes the part for its users.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench, source |
|---|---|---|---|---|---|---|
| Conversion gain, 1 MHz | 28 dB min | 37.4 | out of reach | out of reach | 40.2 | model |
| DSB noise figure, estimate, with the LNTA's gate resistance | 8 dB max | 5.66 | out of reach | out of reach | 3.81 | model, .noise of the blocks |
| Model against transistors, 20 MHz | 1.5 dB max | 0.07 | out of reach | out of reach | 0.24 | agree, extracted lo_core and model |
| Conversion gain on transistors, 1 MHz | 28 dB min | 37.4 | out of reach | out of reach | 40.0 | tran |
| S11, worst over 2.400 to 2.4835 GHz | -10 dB max | -14.1 | -16.7 | -15.4 | -12.8 | s11, held in one phase |
| Duty at half supply, 4.80 and 4.97 GHz | 20 to 25 % | 21.9 to 24.2 | out of reach | out of reach | 23.6 to 24.2 | duty (also the lo_core row) |
| Least gap between phases | 0 ps min | 4.1 | out of reach | out of reach | 4.1 | duty |
| Duty with each finger's gate resistance (project row) | 20 to 25 % | 21.8 to 24.1 | | | 23.6 to 24.2 | duty_gate |
| Least gap with each finger's gate resistance (project row) | 0 ps min | 4.4 | | | 4.1 | duty_gate |
| Duty after a start with every enable low, and after a 2 ns LO pause with both pins high (project rows) | 20 to 25 % | 21.9 to 24.2 | | | 23.6 to 24.2 | start |
| Least gap after those starts (project rows) | 0 ps min | 4.1 | | | 4.1 | start |
| Least gap at 1.98 V on ss silicon at 85 C (project row) | 0 ps min | | | 7.4 | | duty |
| Duty on typical silicon at 85 C and 1.80 V, 4.80 and 4.97 GHz (project row, tt column) | 20 to 25 % | 21.4 to 23.2 | | | | duty |
| Least gap on typical silicon at 85 C and 1.80 V (project row, tt column) | 0 ps min | 8.2 | | | | duty |
| I/Q phase error sigma, 25 samples | 1.5 deg max | 0.91 (mean +1.92) | | | | iq |
| Ripple ratio, worst of 20 samples | 45 dB min | 59.1 | out of reach | out of reach | 65.0 | ripple, gain equation on same-run .ac and transient |
| Supply power | 20 mW max | 18.8 | | | | tran |
| Out-of-band IIP3 (stretch), tones at -24 dBm | -12 dBm min | -8.5 | | | | iip3, one level, tones compressed |
| TIA phase margin, differential | 60 deg min | 82.0 | 80.0 | 82.2 | 82.7 | stability |
| TIA phase margin, common mode | 45 deg min | not measured | not measured | not measured | not measured | stability, see below |
| Reference current after a 100 ns and a 100 us ramp | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 1.00 | startup |
| TIA outputs from vcm after start-up, also from outputs at vdd (project row) | 100 mV max | 12.0 | 14.7 | 16.9 | 11.8 | startup |

"Out of reach" marks the rows that need the LO running at ss_cold and ss_hot, where the Windmill divider does not divide at 4.80 or 4.97 GHz at 1.62 V. The locked limits record them as out of reach with three attempt records (Slow corners: single large input stage; NOR pairs driven from the pins; searches over all thirteen widths), and they stay on the pending list with their best figures. At 1.62 V the divider divides up to 4.00 GHz at ss_hot and ss_cold, and on ss silicon it meets its duty and gap limits at 4.80 and 4.97 GHz only at 1.98 V (see the divider's envelope in the datasheet). Project rows hold each of those rows at tt and ff_cold (cg, nf, duty, overlap, function and agreement, and lo_core's duty), so a regression where a row is met fails CI. The model's conversion gain at typical (project row cg_tt) is the first row above.

The CMFB loop's phase margin is not measured, so the common-mode row gives no figure. The stability bench's common-mode figure, which signoff judges against that row, is taken at the last unity crossing of the in-phase return ratio, above the frequency where its phase has already passed 180 deg, so it does not describe the CMFB loop (design notes, TIA). It is on the pending list as tia_cmfb_margin.

The duty bench also prints the divider's own figures: 8.14 to 8.31 mA at tt, the enable loop's slack at half supply (-33 to -38 ps at tt), the disabled NOR's wrong pulse (0.85 to 0.91 V at tt), and the LO pins' capacitance (about 45 fF) and drive power (1.42 to 1.46 mW for both pins at tt). The widest phase at tt (24.2 % against 24 %) is outside the plan's budgets, and the I/Q error's mean of +1.92 deg over its 0.3 deg aim; both are on the pending list with their causes. Each latch enable has an NMOS from vdd gated by the NOR output that sets it, so that the divider leaves the state with every enable low, in which p0 pulses with p180; the start bench holds that at tt and ff_cold, and `make restart` runs a 1 us supply ramp with the LO running. The latch NMOS that pulls each enable low is wide enough to do so before the LO edge on typical silicon at 85 C, where the sign-off corners do not reach, and the project rows duty_typical_hot and overlap_typical_hot hold it there.

The drawn lo_core (layout/lo_core.tcl) draws every device in fingers of 2 um or less on shared diffusions, with mirror-image routing tracks for its two halves. It is clean in the kit's KLayout deck and Magic's full DRC, matches its schematic in LVS and covers 4092 um2, with 612 fF of extracted wiring. The kit's MOS models and the C-only extraction leave out each finger's poly gate resistance, so the command bench duty_gate puts it back (424 resistors, 214 ohm at most) and runs the duty deck at tt and ff_cold. Its configuration, signoff/lo_core.toml, holds the duty row on lo_core alone. Three planted faults are caught: the TIA Miller capacitors at a tenth of their area fail the stability row, Cc drawn as one small MIM unit fails the model's gain row at typical, and two phase wires exchanged at the switches in the layout script fail LVS.

![lo_core layout](doc/lo_core_layout.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | in | RF input from the 50 ohm antenna, 2.400 to 2.4835 GHz |
| lop, lon | in | differential LO at twice the RF, 4.80 to 4.97 GHz, rail to rail, about 45 fF each, edges of 20 ps or less from 10 to 90 % |
| bbip, bbin | out | I baseband, differential, common mode at vcm |
| bbqp, bbqn | out | Q baseband, differential, common mode at vcm |
| vdd, vss | supply | 1.62 to 1.98 V, shared with the baseband logic |

## Use

`make` installs the Python packages it needs when they are missing (in a virtual environment under build/ where the system Python refuses pip), builds the netlists from the schematics and runs the conversion-gain transient at the typical corner. `make test` is the whole of CI: the measurement tests, `signoff run` on every configuration in signoff/ side by side, and the list of what is still open.

| Target | Does |
|---|---|
| `make sim BENCH=duty CORNER=ss_hot` | one bench at one corner |
| `make gds` | lo_core's layout from layout/lo_core.tcl into build/gds/ |
| `make layout-plot` | doc/lo_core_layout.png from that layout |
| `make search` | the LNTA sizing search |
| `make model CORNER=tt` | the model bench alone: gain, noise estimate, I/Q error, supply coupling and their parameters |
| `make iip3-sweep` | the out-of-band IIP3 over input levels at tt, the intercept from fitted slopes (outside CI) |
| `make plots` | the datasheet's plots in doc/ from fresh model, s11 and duty runs and doc/envelope.csv (outside CI) |
| `make envelope` | the divider's envelope over supply and LO at each corner and on typical silicon at 85 C, into doc/envelope.csv and doc/envelope.rst (225 runs, 79 minutes on 4 cores at low priority beside the CI run, outside CI) |
| `make restart` | the start bench after a 1 us supply ramp with the LO running, at tt, ff_cold and two mismatch samples at tt (outside CI, one core a run) |

`signoff sim benches/crossed.toml BENCH --corner sf` runs a bench at the crossed corners that no locked corner covers (ss transistors with low passives, ff with high passives, sf and fs).

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice | every simulation |
| xschem | netlists of the leaf schematics |
| Magic | lo_core's layout, with the kit's device generators |
| KLayout (Python module) | the layout plot |
| SKY130 kit under PDK_ROOT | device models, xschem symbols, Magic technology |
| Python 3 with numpy, scipy and pytest | measurement, the model, the LNTA search, the envelope and tests; matplotlib for the plots |

## Layout of the project

| Path | Content |
|---|---|
| circuits/ | leaf schematics and symbols (bias, lnta, divider, mixer, tia), lo_core.spice and dunlin_quad.spice |
| layout/ | lo_core.tcl, the Magic script that draws lo_core |
| benches/ | ngspice testbenches, one per bench of the sign-off configuration, the nodesets and the switch replica they share, and crossed.toml for the crossed corners |
| dunlin/ | measurement code, the model and agree benches with the block decks they run (noise.py), the ripple bench, the LNTA search, the envelope and the datasheet readers |
| tests/ | tests of the measurement code, the model, the search, the envelope and the plot readers; tests/cases holds synthetic inputs and their generators, tests/faults the planted faults |
| signoff/ | sign-off configurations (dunlin_quad of kind models, lo_core of kind analog), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, the envelope table, and the plots with their generators |
