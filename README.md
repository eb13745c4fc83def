# sst_tx

sst_tx is a 2.5 Gb/s NRZ source-series-terminated transmitter in IHP SG13G2 1.2 V CMOS. It sits in
the retimer chip of a four-lane optical module and drives the laser-driver input over the module's
flex and package. An 8-bit word at 312.5 MHz from the RTL is serialised by three stages of half-rate
transistor multiplexers on clocks divided from the 1.25 GHz bench clock. The driver is segmented SST
with one post-cursor de-emphasis tap. On bits that carry no transition, part of each pad's
conductance is turned into P-to-N shunts to a mid-rail node or into split pull-up and pull-down pairs,
so the output impedance stays at 50 ohm and the charge drawn from the output-stage supply is nearly
the same on every bit (the shunt technique of the Protocol-Agile SST Transmitter, ISSCC 2010, section
on equalization).

```
 ser[7:0] @312.5 Mb/s        ckin_p/ckin_n 1.25 GHz, por_n
      |                               |
      |                       +-------v-------+
      |                       | tx_clkbuf     |--> ck, ckb, rst_n
      |                       | tx_div2 x3    |--> ck2, clk_ser (ck4), clk_word
      |                       +-------+-------+
 +----v----------------------------------v-------------------+
 | tx_ser8: 8:4 @ck4 -> 4:2 @ck2 -> 2:1 @ck  => dm, dp (dm 1 UI late)
 | tx_driver: tx_segctl x6, tx_predrv_trim/fixed x12,        |
 |            tx_outstage (12 segments, shunt legs, vmid)    |---> txp, txn
 +------------------------------------------------------------+
 txp/txn -> 200 fF -> coupled RLGC channel (+2 aggressors) -> 200 fF -> 100 ohm (bench)
```

## Results

Every figure below comes from the schematic (transistors with the kit's junction areas and
estimated wire loads, simulated in ngspice 45) unless it says otherwise. Nothing is extracted from a
layout yet, and no model of the transmitter exists yet. A short transient run proves no low error
rate, so every error count is given with the number of bits compared.

| figure | tt | slow | fast | source and run |
|---|---|---|---|---|
| PRBS7 errors, both aggressors switching | 0 of 140 bits | 0 of 140 bits | 0 of 140 bits | schematic, `benches/lane.py` (lane bench), setting 8 |
| eye height at the far-end pad (limit 200 mVppd) | 519.7 mVppd | 395.5 mVppd | 654.3 mVppd | schematic, same runs |
| eye width at the far-end pad (limit 0.6 UI) | 0.855 UI | 0.800 UI | 0.881 UI | schematic, same runs |
| pad swing into the channel, setting 0 | 1274 mVppd | 1088 mVppd | 1449 mVppd | schematic, the lane's timing run |
| pad edge, 20 to 80% | 73.4 ps | 110.1 ps | 49.2 ps | schematic, the lane's timing run |
| pad edge into a 100 ohm equivalent load | 69 to 72 ps | not run | not run | schematic, tests/test_driver.py |
| pull-up / pull-down impedance at codes 25 / 20 | 50.1 / 50.2 ohm | 61.0 / 63.5 ohm | 41.0 / 42.7 ohm | schematic, tests/test_driver.py, uncalibrated |
| de-emphasis of setting 16 (nominal -6.02 dB) | -6.15 dB | not run | not run | schematic, tests/test_driver.py, codes 25 / 20 |
| pull-up, pull-down and shunt overlap of s8 | 0 ps | 0 ps | 2.4 ps | schematic, tests/test_driver.py |
| s8 shunt-leg to drive-leg resistance | 0.977 | 0.925 | 1.072 | schematic, tests/test_driver.py, codes 25 / 20 |
| ck2, clk_ser, clk_word phase after two releases of por_n | equal within 4 ps | equal within 5 ps | equal within 3 ps | schematic, tests/test_clocks.py |
| dp against dm of the previous UI at 25, 50, 75% | 0 mismatches | 0 mismatches | 0 mismatches | schematic, tests/test_serializer.py |
| tightest select margin of the 2:1 stage (rule 0.5 UI) | 0.75 UI | 0.645 UI | 0.82 UI | schematic, tests/test_serializer.py |
| power of clocks / serializer | 1.00 / 0.42 mW | 0.87 / 0.37 mW | 1.13 / 0.47 mW | schematic, tests/test_serializer.py and test_clocks.py runs |
| power of the driver from vdd / vddtx, setting 16 | 9.9 / 8.4 mW | not run | not run | schematic, driver bench run at tt |
| channel SDD21 at 1.25 GHz | -6.00 dB | | | channel model, ngspice .ac, tests/test_channel.py |
| far-end crosstalk of each aggressor at 1.25 GHz | -26.0 dB | | | channel model, same run |
| victim far end under a 1010 aggressor | 36.0 mV | | | channel model, ngspice transient, tests/test_channel.py |

The channel is linear and has no corners. The power figures are block runs at tt, not the supply
bench, so the energy row stays open. They add up to about 7.9 pJ/bit (an estimate from block runs at
setting 16). The vdd side of the driver is well over its 3 mW share of the budget, because each
tx_segctl draws about 0.7 mA. The slow-corner pad edge of 110 ps is outside the 60 to 80 ps that the
aggressors were planned for, and the aggressors of the lane copy each corner's own edge.

The lane runs at de-emphasis setting 8 (-2.5 dB nominal), chosen by the sweep in
doc/deemph_sweep_tt.md (`make deemph-sweep`, schematic, tt, settings 0 to 16 in seven steps, 64 bits
each) as the setting with the largest error-free eye height, 554 mVppd. The aggressors carry PRBS9
and PRBS11 with the driver's measured swing and edge, and their edges are placed half a UI after the
victim's at the pad, a stated phase, since the model that finds the worst phase is not built yet. The impedance codes are fixed at pull-up 25 and pull-down 20 until calibration exists.

CI's wall time on the 8-core machine is recorded in doc/ci_time.rst for each landing.

## Getting started

The project needs ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2), Python 3.11
and the `signoff` tool. signoff is the project's sign-off: `signoff run signoff/sst_tx.toml` runs the
benches at every corner and holds each figure to the specification, and only a last line of
SIGNOFF PASS is signed off. Items not yet met are listed in signoff/pending.

Two commands do the whole set-up on a fresh machine:

```
make lane     # Python environment, netlists, then the transistor lane at tt
make test     # Python environment, netlists, then every test
```

`make lane` prints the errors, the bits compared, the eye height and width at the far-end pad, and
writes doc/eye_tt.png. `bash .ci/run` is what CI runs: it installs its packages, builds every netlist
from its xschem source, runs `make test`, prints signoff/pending and runs signoff on every
configuration in signoff/.

Other targets:

| target | what it does |
|---|---|
| `make netlists` | netlists every cells/*.sch into build/netlist |
| `make schematics` | regenerates the driver schematics and spice/tx_driver.spice from cells/gen |
| `make deemph-sweep` | lane at several de-emphasis settings in parallel, table in doc/deemph_sweep_tt.md |

## Design

| block | file | what it is | devices |
|---|---|---|---|
| tx_clkbuf | cells/tx_clkbuf.sch | tapered clock inverters with cross-coupled outputs, por_n synchroniser on ck | 63 |
| tx_div2 | cells/tx_div2.sch | static divide-by-two with asynchronous reset, three in a ripple chain | 46 |
| tx_mux2 | cells/tx_mux2.sch | half-rate 2:1 with retiming latches and transmission-gate select | 36 |
| tx_serbuf | cells/tx_serbuf.sch | dm and dp line driver for 60 fF | 6 |
| tx_ser8 | spice/tx_ser8.spice | 8:4, 4:2 and 2:1 stages, dp mux on the previous half-rate bits | 300 |
| tx_segctl | cells/tx_segctl.sch | full-rate segment logic, early and late outputs | 224 |
| tx_predrv_trim | cells/tx_predrv_trim.sch | pre-driver of a trimmed segment, NAND and NOR per finger | 88 |
| tx_predrv_fixed | cells/tx_predrv_fixed.sch | pre-driver of an untrimmed segment | 28 |
| tx_outstage | cells/tx_outstage.sch | both pads, 12 segments, rppd legs, shunt legs, vmid decoupling | 142 |
| tx_driver | spice/tx_driver.spice | 6 tx_segctl, 12 pre-drivers, tx_outstage | 2182 |
| tx_top | spice/tx_top.spice | clocks, serializer and driver of one lane | 2683 |

Leaf cells are xschem schematics in cells/, and the blocks above them are SPICE in spice/. The
driver's four schematics and spice/tx_driver.spice are written by the generators in cells/gen
(`make schematics`), and say so. The other leaves are drawn by hand. Every designed resistor and
capacitor is the kit's (rppd, rhigh, cap_cmim). Wire loads are plain capacitors marked as
estimates. The kit's device models compute junction areas from width and finger count.

The channel in channel/ is the project's own model of the module flex and package, not a standard's
channel. It is a coupled RLGC ladder for the victim and two aggressor pairs, with a sqrt(f) skin
branch and a dielectric branch in each section and a lossless line for the delay, fitted by
channel/fit.py. doc/channel_loss.png shows its loss and crosstalk.

The de-emphasis decode table is rtl/deemph_table.mem, which the lane reads through sst_tx/deemph.py
and which the RTL will read with $readmemb. Setting k makes k/32 of the pad's conductance neutral on
non-transition bits, so its nominal de-emphasis is 20 log10(1 - k/32) dB.

| mode code | segment mode |
|---|---|
| 0 | off |
| 1 | drive |
| 2 | shunt to vmid on non-transition bits |
| 3 | split-up on non-transition bits |
| 4 | split-down on non-transition bits |

## Verification

| test | what it checks |
|---|---|
| tests/test_channel.py | loss and crosstalk of the channel at 1.25 GHz, the loss split, pulse against the inverse FFT of S21, 36 mV from a 1010 aggressor |
| tests/test_clocks.py | ck2, ck4 and clk_word phases against ck after each release of por_n |
| tests/test_serializer.py | dp(n) = dm(n-1) at 25, 50 and 75% of every UI, bit order of tx_ser8 |
| tests/test_driver.py | break-before-make overlap, pad edge, setting 16 de-emphasis, shunt-to-drive resistance |
| tests/test_outstage.py | at most 150 devices in tx_outstage |
| tests/test_deemph.py | decode table and its refusals |
| tests/test_lane_deck.py | the lane deck on behavioural stand-ins from tests/cases |
| tests/test_wave.py, test_prbs.py, test_bits.py, test_eye.py, test_channel_measure.py | the measurement code on signals with known answers |

The design review of the plan and what covers each finding is in doc/design_review.rst. Design
failures met on the way, with their causes and fixes, are in doc/failures.rst.
