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

Every figure below comes from one whole `signoff run signoff/dunlin_quad.toml` inside `make test`, on the schematic (xschem netlists of the leaf cells with estimated wire loads) unless the source column says model. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -20 C). The verdict of that run is SIGNOFF OPEN: every unmet row is on the pending list.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench, source |
|---|---|---|---|---|---|---|
| Conversion gain on transistors, 1 MHz | 28 dB min | 38.1 | no division | no division | 40.2 | tran, schematic |
| Conversion gain from the gain equation, worst of 20 samples | 28 dB min | 36.2 | no division | no division | 39.0 | ripple, model equation on same-run .ac and transient |
| S11, worst over 2.400 to 2.4835 GHz | -10 dB max | -13.8 | -15.8 | -14.7 | -12.7 | s11, schematic |
| DSB noise figure | 8 dB max | not built | | | | |
| Duty at half supply, 4.80 and 4.97 GHz | 20 to 25 % | 21.7 to 22.5 | no division | no division | 23.9 to 24.1 | duty, schematic |
| Least gap between phases | 0 ps min | 10.5 | no division | no division | 3.7 | duty, schematic |
| I/Q phase error sigma, 25 samples | 1.5 deg max | 0.68 | | | | iq, schematic |
| Ripple ratio, worst of 20 samples | 45 dB min | 59.5 | no division | no division | 65.0 | ripple, schematic and model equation |
| Supply power | 20 mW max | 10.9 | | | | tran, schematic |
| Out-of-band IIP3 (stretch) | -12 dBm min | -4.2 | | | | iip3, schematic |
| TIA phase margin, differential | 60 deg min | 84.6 | 83.0 | 85.0 | 85.2 | stability, schematic |
| TIA phase margin, common mode | 45 deg min | 73.0 | 71.9 | 71.5 | 74.6 | stability, schematic |
| Reference current after a 100 ns and a 100 us ramp | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 1.00 | startup, schematic |
| TIA outputs from vcm after start-up, also from outputs at vdd | 100 mV max | 10.8 | 14.0 | 15.5 | 10.8 | startup, schematic |
| Model against transistors | 1.5 dB max | not built | | | | |

"No division" marks the ss corners, where the Windmill divider does not divide at 4.80 or 4.97 GHz (see the design notes). The model rows (cg, nf, agreement), the drawn lo_core, the planted faults and the datasheet are not built yet. signoff/pending lists each of them with its reason.

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | in | RF input from the 50 ohm antenna, 2.400 to 2.4835 GHz |
| lop, lon | in | differential LO at twice the RF, 4.80 to 4.97 GHz, rail to rail |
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
| `make noise CORNER=tt` | the noise figure estimate from block .noise runs |
| `make envelope` | the divider's envelope over supply, LO and corner, into doc/envelope.csv and doc/envelope.rst (about 6 minutes on 4 cores, outside CI) |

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
| Python 3 with numpy and pytest | measurement, the LNTA search, the noise estimate, the gain equation and tests |

## Layout of the project

| Path | Content |
|---|---|
| circuits/ | leaf schematics and symbols (bias, lnta, divider, mixer, tia), lo_core.spice and dunlin_quad.spice |
| layout/ | lo_core.tcl, the Magic script that draws lo_core |
| benches/ | ngspice testbenches, one per bench of the sign-off configuration, the held-phase nodesets and the switch replica they share, and crossed.toml for the crossed corners |
| dunlin/ | measurement code, the ripple bench, the LNTA search, the noise estimate, the envelope generator |
| tests/ | tests of the measurement code, the search, the noise estimate and the envelope; tests/cases holds synthetic inputs and their generators, tests/faults the planted faults |
| signoff/ | sign-off configurations (dunlin_quad of kind models, lo_core of kind analog), the locked limits and the pending list |
| doc/ | design review, design notes, the envelope table and the layout plot with its generator |
