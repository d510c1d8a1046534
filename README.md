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

RESULTS_TABLE

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | in | RF input from the 50 ohm antenna, 2.400 to 2.4835 GHz |
| lop, lon | in | differential LO at twice the RF, 4.80 to 4.97 GHz, rail to rail |
| bbip, bbin | out | I baseband, differential, common mode at vcm |
| bbqp, bbqn | out | Q baseband, differential, common mode at vcm |
| vdd, vss | supply | 1.62 to 1.98 V, shared with the baseband logic |

## Use

`make` installs the Python packages it needs when they are missing, builds the netlists from the schematics and runs the conversion-gain transient at the typical corner. `make test` is the whole of CI: the measurement tests, `signoff run` on every configuration in signoff/, and the list of what is still open.

`make search` reruns the LNTA sizing search. `make sim BENCH=duty CORNER=ss_hot` runs one bench at one corner.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice | every simulation |
| xschem | netlists of the leaf schematics |
| SKY130 kit under PDK_ROOT | device models and xschem symbols |
| Python 3 with numpy, scipy, matplotlib, pytest | measurement, the LNTA search, the model and tests |

## Layout of the project

| Path | Content |
|---|---|
| circuits/ | leaf schematics and symbols (bias, lnta, divider, mixer, tia), lo_core.spice and dunlin_quad.spice |
| benches/ | ngspice testbenches, one per bench of the sign-off configuration |
| dunlin/ | measurement code, the ripple bench, the LNTA search |
| tests/ | tests of the measurement code; tests/cases holds the synthetic waveforms and their generator |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
