# sst_tx

sst_tx is a 2.5 Gb/s NRZ source-series-terminated transmitter in IHP SG13G2 1.2 V CMOS. It sits in
the retimer chip of a four-lane optical module and drives the laser-driver input over the module's
flex and package. A 16-bit word at 156.25 MHz is split by the RTL into 8-bit words at 312.5 MHz,
which three stages of half-rate transistor multiplexers serialise on clocks divided from the
1.25 GHz bench clock. The driver is segmented SST with one post-cursor de-emphasis tap. On bits that carry no transition, part of each pad's
conductance is turned into P-to-N shunts to a mid-rail node or into split pull-up and pull-down pairs,
so the output impedance stays at 50 ohm and the charge drawn from the output-stage supply is nearly
the same on every bit (the shunt technique of the Protocol-Agile SST Transmitter, ISSCC 2010, section
on equalization). ZQ calibration trims the pull-up and pull-down codes against two external 600 ohm
resistors through a replica of one segment and two clocked comparators, and the logic (PRBS
generator and checker, calibration controller, bring-up sequencer and registers) is SystemVerilog on
the 156.25 MHz clock.

```
 data[15:0] @156.25 MHz                         ckin_p/ckin_n 1.25 GHz, por_n
      |                                                  |
 +----v------------ tx_digital (RTL) ----------+  +------v--------+
 | prbs_gen prbs_chk regs seq zqcal ser16to8   |<-| tx_clkbuf     |--> ck, ckb, rst_n
 | deemph_decode (21 static segment enables)   |  | tx_div2 x3    |--> ck2, clk_ser, clk_word
 +----+-------------+---------------+----------+  +------+--------+
      | ser[7:0]    | enables        | codes, rep_*, comp_clk  ^ comp_out
 +----v-------------v----------------v----------------------+-------------+
 | tx_ser8: 8:4 @ck4 -> 4:2 @ck2 (+ previous slot) -> flops @ck ->       |
 |          tx_linedec -> one 2:1 @ck per line => data, rise, fall,      |
 |          trans and complements, class line trans_steady               |
 | tx_driver: tx_segctl x5, tx_segdrv (one inverter per line each),      |
 |            tx_predrv_trim/trim8/trim4/fixed x12 (inverter tapers),    |
 |            tx_outstage (12 segments, shunt legs, vmid)                |---> txp, txn
 | tx_cal: tx_replica, tx_zqref, tx_comp                                 |<--> zq_pu, zq_pd
 +-----------------------------------------------------------------------+
 txp/txn -> 200 fF -> coupled RLGC channel (+2 aggressors) -> 200 fF -> 100 ohm (bench)
```

## Results

Every figure below comes from transistors simulated in ngspice 45 unless it says model. The output
stage (tx_outstage) is drawn, and every bench that holds it simulates its extraction from the layout
(capacitance only, marked extracted). Every other block is a schematic with the kit's junction
areas and estimated wire loads. Unless a row names another run, the figures come from one whole `signoff run
signoff/sst_tx.toml` on a clean clone of this landing, with codes from zqcal on each corner's replica
and the setting and aggressor phase from the model. A short transient run proves no low error rate,
so every error count is given with the number of bits compared, and the model's figures at 1e-12 are
estimates with 1.5 ps rms random jitter and 1 mV rms noise. The whole run was .ci/run on a clean
clone of commit df139d8 with an empty HOME, on eight cores, with no run shared between benches
(doc/ci_time.rst). The whole runs of commits 4d9bccd and 76fa7d7 gave every value of this table
again, except the CPU times.

| figure | tt | slow | fast | limit | source and run |
|---|---|---|---|---|---|
| PRBS7 errors, both aggressors switching | 0 of 140 bits | 0 of 140 bits | 0 of 140 bits | 0 | extracted output stage, lane bench |
| eye height at the far-end pad | 504.5 mVppd | 421.4 mVppd | 553.9 mVppd | 200 (stretch 300) | extracted output stage, lane bench |
| eye width at the far-end pad | 0.863 UI | 0.803 UI | 0.856 UI | 0.6 UI | extracted output stage, lane bench |
| setting and aggressor phase chosen by the model, shunt track | 10, 0.4375 UI, nominal | 11, 0.4375 UI, nominal | 10, 0.5 UI, strong | | model, lane and model benches |
| model eye height and width at 1e-12, worse of even and odd bits | 409.1 mVppd, 0.769 UI | 334.4 mVppd, 0.736 UI | 448.0 mVppd, 0.772 UI | 200 mVppd, 0.6 UI | model (estimate) on block runs of the extracted output stage, model bench |
| crosstalk-only closure | 192 mVppd | 177 mVppd | 207 mVppd | | model, model bench |
| model eye against transistors, same bits | 0.0% | 0.7% | 0.8% | 20% | model and extracted output stage, lane bench |
| model eye height at 1e-12, even / odd bits | 409.2 / 409.1 mVppd | 335.1 / 334.4 mVppd | 448.0 / 448.2 mVppd | | model (estimate), model bench |
| IBIS-AMI eye against transistors, same bits | 3.5% (AMI 487.0 mVppd) | 3.8% (AMI 437.4 mVppd) | 5.3% (AMI 524.6 mVppd) | 20% | AMI model in pyibis-ami on the corner's taps and extracted output stage, lane bench |
| lane CPU with block runs and model | 925 s | 865 s | 986 s | transient at most 8 s a bit (met: 3.8, 3.5 and 4.0 s); block runs and model at most 300 s (missed: 395, 381 and 420 s) | lane bench, inside the whole run, which made every block run itself |
| pull-up / pull-down impedance after calibration, -40 C | 49.2 / 49.5 ohm | 50.3 / 50.1 ohm | 48.4 / 48.7 ohm | 45 to 55 | extracted output stage, zcal bench (zqcal RTL in the loop) |
| the same at 105 C | 49.7 / 49.8 ohm | 50.7 / 50.7 ohm | 48.7 / 49.0 ohm | 45 to 55 | extracted output stage, zcal bench |
| the same with vdd 1.26 V and vddtx 1.14 V, and with vdd 1.14 V and vddtx 1.26 V, corner temperature | 49.7 / 49.4 and 49.6 / 50.0 ohm | 50.7 / 50.1 and 50.5 / 51.0 ohm | 48.4 / 48.4 and 48.4 / 49.5 ohm | 45 to 55, and bring-up ends with the driver on (met at all six points) | extracted output stage, zcal bench, rows zout_pu_vddtx_low to driver_on_vddtx_high |
| codes found and shunt track, -40 C and 105 C (pu/pd) | 23/15 nominal, 30/34 nominal | 42/27 weak, 52/52 nominal | 8/8 strong, 13/23 strong | 4 spare each end | zcal bench |
| impedance in 10 mismatch samples | 48.7 to 50.4 ohm | | | 45 to 55 | extracted output stage, zcal bench, tt (nine samples took the nominal track and sample 8 the strong one) |
| return loss at the pads of tx_driver, worse of drive and shunt states, -40 / 105 C | 21.3 / 21.2 dB | 17.2 / 20.6 dB | 20.8 / 20.7 dB | 10 dB | extracted output stage, rloss bench |
| return loss of the drawn output stage alone, drive state, -40 / 105 C | 20.7 / 20.9 dB | 21.4 / 21.6 dB | 20.0 / 20.2 dB | 10 dB | extracted, outstage bench (signoff/tx_outstage.toml) |
| de-emphasis error with isolated non-transition bits, -40 / 105 C | 0.23 / 0.29 dB | 0.29 / 0.29 dB | 0.30 / 0.33 dB | 0.5 dB | extracted output stage, deemph bench |
| de-emphasis error of the settled states alone, -40 / 105 C | 0.23 / 0.29 dB | 0.19 / 0.14 dB | 0.19 / 0.18 dB | | extracted output stage, deemph bench |
| largest step between settings, -40 / 105 C | 0.58 / 0.53 dB | 0.59 / 0.56 dB | 0.60 / 0.58 dB | 1.0 dB | extracted output stage, deemph bench |
| deepest setting, -40 / 105 C | 6.25 / 6.30 dB | 6.11 / 5.91 dB | 6.03 / 6.05 dB | at least 5.5 dB | extracted output stage, deemph bench |
| supply ripple at setting 16, -40 / 105 C, with tx_balance | 5.71 / 4.39% | 6.23 / 4.29% | 4.60 / 5.13% | 10% | extracted output stage, supply bench, tx_driver into the channel with its 100 ohm receiver and quiet aggressor lines, 127 bits of PRBS7 on vddtx, bit windows opening 50 ps ahead of the pad crossing; the balance codes were fitted into the channel at these six points and at tt, 25 C |
| balance codes at setting 16 (steady, trans_steady), -40 / 105 C | 9, 2 / 9, 2 | 11, 3 / 9, 2 | 13, 1 / 13, 1 | | balance table, supply bench |
| supply ripple between the corners | not run into the channel | | | 10% | |
| supply ripple in 3 mismatch samples, 25 C, each calibrated on its own replica | 5.11, 4.14 and 4.93% (codes 25/21, 28/20 and 28/21, all on the nominal track) | | | 10% | extracted output stage, supply bench into the channel, supply_ripple_mismatch (seeds 1 to 3), bit windows opening 50 ps ahead of the pad crossing; the balance fit never saw these samples |
| energy per bit at setting 16, tx_balance on | 8.70 pJ/bit | | | 11 pJ/bit | extracted output stage, energy bench on zqcal's codes 26/21 and nominal track, tx_top into the channel, 128 bits, balance codes 9, 2 |
| logic bench failures, calibration-fail cases | 0, 50 | | | 0, at least 1 | RTL in Icarus, logic bench |
| unknown outputs after reset, outputs checked | 0, 86 | | | 0, at least 1 | RTL in Icarus, reset bench |
| tx_digital setup / hold slack, routed, 5% derate | | 0.286 / 0.236 ns | 1.001 / 0.071 ns | at least 0 | OpenROAD flow, flow bench |
| tx_digital detailed-route violations | 0 | | | 0 | OpenROAD flow, flow bench |
| tx_outstage DRC and LVS | no violation; 144 devices and 120 ports match | | | | layout, signoff/tx_outstage.toml |
| tx_outstage devices after extraction, wiring capacitance of each pad | 144; 33.1 fF on txp and on txn | | | 150 devices | extracted, tests/test_outstage.py |
| worst overlap of a leg's pull-up and pull-down, every leg of both pads | 4.0 ps | 0.4 ps | 7.6 ps (s2a, s2b) | 5 ps at fast | schematic, tests/test_driver.py on the inverter pre-drivers, settings 16 and 15 (listed miss at fast) |
| worst dead time, every leg of both pads | 5.2 ps | 17.8 ps (s1) | 3.4 ps | 15 ps at slow | schematic, tests/test_driver.py on the inverter pre-drivers (listed miss at slow) |
| shunt turn-on against its leg's drive turn-off, furthest either side | 10.9 ps | -33.6 ps (s1) | 13.4 ps | within 20 ps | schematic, tests/test_driver.py on the inverter pre-drivers (listed miss at slow) |
| shunt turn-off against its leg's drive turn-on, furthest either side | 12.4 ps | -35.6 ps (s4) | 17.1 ps | within 20 ps | schematic, tests/test_driver.py on the inverter pre-drivers (listed miss at slow) |
| shunt gates on for each non-transition run, setting 16 | 8 of 8 runs | 8 of 8 runs | 8 of 8 runs | every run | schematic, tests/test_driver.py in the whole run |
| line skew of the eight lines, tx_ser8 into tx_driver's input stage, settings 1, 8 and 16 | 1.8 to 2.2 ps | 5.6 to 6.3 ps | 1.0 to 1.1 ps | 5 ps | schematic, tests/test_driver.py in the whole run on a 15 ps step (listed misses at slow) |
| pad edge, 20 to 80% | 54.3 ps | 75.5 to 75.8 ps | 38.2 ps | 60 to 80 ps planned | schematic, tests/test_driver.py on the inverter pre-drivers (listed misses at tt and fast) |
| segment logic power at setting 16 | 1.016 mW | | | 0.5 mW allocated | schematic, `make driver-power`, 127 bits on the retimed lines and inverter pre-drivers; tests/test_driver.py reads 40 bits (listed miss) |
| pre-driver data chains and shunt-gate chains at setting 16, zqcal's codes and nominal track | 2.975 mW and 4.599 mW | | | 2.5 and 3.0 mW planned (both over) | energy bench at tt, 128 bits, extracted output stage, pre-drivers' supply metered and shared by channel currents |
| tx_balance at setting 16, logic and legs | 0.251 mW and 1.482 mW | | | 1.0 mW planned (over) | same run |
| the same on the fixed codes 25/20, nominal track | 2.077 mW and 4.789 mW | | | 2.5 and 3.0 mW planned | schematic, `make driver-power`, 127 bits |
| channel SDD21 and FEXT of each aggressor at 1.25 GHz | -6.00 dB, -26.0 dB | | | | channel model, tests/test_channel.py |

The tests of tests/test_driver.py probe devices inside the output stage, so they run on the
schematics, where tx_outstage has no wire-load estimates any more. Its layout is described in
doc/layout.rst.

Extraction moved the lane's figures as follows, against the schematic figures of the previous
landing (whole run on a clean clone, with estimated wire loads in tx_outstage):

| figure | tt | slow | fast |
|---|---|---|---|
| eye height, schematic to extracted | 531.8 to 522.0 mVppd | 475.6 to 447.4 mVppd | 609.5 to 599.8 mVppd |
| eye width | 0.856 to 0.849 UI | 0.820 to 0.820 UI | 0.855 to 0.857 UI |
| model agreement | 10.3 to 5.6% | 0.2 to 3.8% | 7.0 to 6.3% |
| model eye at 1e-12 | 385 to 402 mVppd | 343 to 333 mVppd | 429 to 421 mVppd |
| supply ripple, worse temperature | 15.9 to 22.5% | 27.0 to 34.6% | 24.9 to 31.2% |
| energy per bit | 6.62 to 7.05 pJ/bit | | |
| lane CPU | 531 to 715 s | 493 to 684 s | 615 to 824 s |

The pad itself carries 33.1 fF of wiring against the 30 fF that was estimated, so the pad node
moved little. The inner nodes of the trimmed segments carry 25 to 35 fF against 10 fF estimated,
those of the small segments 6 to 10 fF against 5 fF, and the shunt nodes 19 to 88 fF against 5 fF,
most of it the shunt rows' drain strips beside their vmid source strips (77 of the 88 fF of s8's).
Each finger gate gained up to 19 fF of track, which the schematic did not estimate. The shunted and split segments therefore switch a
little later than the driving ones, which costs eye height mostly at slow (5.9%), and every bit
moves more charge through vddtx on its inner and shunt nodes, which the static decode table does
not balance, so the ripple grew by 6 to 8 points. The driver logic draws 8.68 mW against 7.92 mW
and the output stage 7.55 against 7.25 mW. At tt the model now picks setting 10 in place of 9.

The energy bench splits tx_top's power by supply domain at tt, on zqcal's codes 26/21 and the nominal
track, and each domain by the blocks on it (energy bench in the whole run, 128 bits, a whole
PRBS7 period, extracted output stage):

| block | supply | power at tt |
|---|---|---|
| clocks | vdd_ck | 2.248 mW |
| serializer (8:4, 4:2 and previous-slot stages) | vdd_ser | 0.162 mW |
| line decode, stream flops and line multiplexers | vdd_ser | 0.987 mW |
| segment logic | vdd | 1.004 mW |
| pre-driver data chains | vdd | 2.975 mW |
| pre-driver shunt-gate chains | vdd | 4.599 mW |
| tx_balance logic | vdd | 0.251 mW |
| tx_balance legs | vddtx | 1.482 mW |
| output stage | vddtx | 8.052 mW |

That is 8.70 pJ/bit. The pre-drivers', tx_balance's and the line stage's currents are read through
a meter resistor on their supply pins in the energy deck's copies of tx_driver and tx_top, and the
pre-drivers' share is split between the shunt-gate and data chains by the channel currents of their
PMOS (Design failures, Energy split from device currents written as their last value). The retimed
lines put thirteen multiplexers on ck, which is why the clocks take more than twice their earlier
0.98 mW. tt calibrates onto the nominal track, which shunts only s8 and s4 at setting 16, and
tx_balance draws 1.73 mW there on codes 9 and 2. The shunt-gate chains and tx_balance are still over
the plan's 3.0 and 1.0 mW.

benches/driver_power.py splits the driver's share further on the fixed codes (tt, setting 16, 127
bits of PRBS7, `make driver-power` on the schematic with the inverter pre-drivers): segment logic
1.016 mW against an allocation of 0.5 mW, pre-driver data chains 2.077 mW (2.5 mW planned),
shunt-gate chains 4.789 mW (3.0 mW planned) and output stage 9.185 mW. On the NAND and NOR
pre-drivers the same run gave 1.138, 2.463, 4.599 and 9.557 mW (doc/sweeps.rst). The segment logic was sized to its loads and s8 and s4 got pre-drivers of
their own, which brought the energy from 7.04 to 6.24 pJ/bit at tt (energy bench, one bench at a
time). The shunt rows then got a delayed turn-on, so the shunt of a one-bit run of non-transition
bits switches at tt and fast, and the shunt-gate chains rose by 0.96 mW to give 6.62 pJ/bit in the
previous landing's whole run on the schematic. The extracted output stage brings it to 7.05 pJ/bit. tx_cal is not in tx_top, so the energy figure holds no replica current (the replica
is off in mission mode).

A shunt gate now turns on ahead of its leg's drive device turning off, so every one-bit run of
non-transition bits turns the shunt gates fully on at every corner. On the full-rate segment decode a
one-bit run still carried less de-emphasis at mid-UI than its settled state at slow and at tt and
105 C, because the txn half of a shunted leg left drive on the slow rising edge of rise_b or fall_b
(doc/failures.rst, Isolated-bit de-emphasis against dead time in tx_segdata). The segment lines are
now formed at half rate and retimed by one tx_mux2 each (doc/segment_logic.rst). In the whole run the
isolated bits read 0.31 dB from nominal at slow and -40 C and 0.32 dB at slow and 105 C, against 1.42
and 0.96 dB on the full-rate decode, and the largest error, 0.45 dB, is at tt and 105 C.

The deemph, rloss and supply benches take the codes and the shunt track that zqcal finds on the
corner's replica, as the lane does. The de-emphasis error is the worse of the settled states and of
an isolated non-transition bit read at mid-UI in a transient that steps through settings 1 to 16,
and the model takes the isolated levels too.

The lane's CPU figure moves with the machine's load, because eight benches share the machine in a
whole run. On the retimed lines tx_top holds 2825 devices against 2113. In the whole run the lane's
transient through tx_top took 543, 506 and 595 CPU s at tt, slow and fast (3.9, 3.6 and 4.2 s a bit
at 140 bits, within the 8 s of the plan's budget), and its block runs and model 545, 510 and 586 s,
about twice the 300 s of that budget. In the run of commit 5dad061 the same decks took 720 to 819
and 528 to 597 CPU s. The isolated-bit runs are the largest of them.

tx_balance brings the supply ripple into the channel from 19.6 to 35.8% at balance codes 0 down to
4.3 to 6.2% at the table's codes (the table's own supply-bench runs and `signoff sim` of the supply
bench). Its legs turn on with the shunt gates, and both pads of every segment switch together, so a
pull-up of each leg pair conducts through every crossing. The earlier cells and sizings are in
doc/failures.rst.

The model read 31.6% optimistic at slow while it built every setting from the setting-0 step. At
slow the shunted segments switched about 130 ps after the driving ones, because the shared rise and
fall lines of tx_segdata were slow. The model now takes the chosen setting's own pad step, and the
lines were widened, so the slow corner agrees within 1.5% and its eye grew from 337 to 470 mVppd.

The integrators' view of the IP (pins, registers, operating conditions, characteristics,
calibration, the de-emphasis table, energy and the channel) is doc/datasheet.rst. For board teams,
`make ami` builds an IBIS-AMI transmitter model: a C++ library with the de-emphasis taps of
ami/sst_tx_taps.txt, the parameter file ami/sst_tx.ami and the buffer's I-V and V-t tables in
ami/sst_tx.ibs. The lane bench builds the model again from its own corner's taps and runs it in
pyibis-ami on the lane's bits, which gives the IBIS-AMI row above. Each AMI eye sits within 4.5% of
the model's on the same bits. The lane bench also writes its eye diagram into its run folder, and
doc/eye_tt.png, doc/eye_slow.png and doc/eye_fast.png are those of the whole run.

CI's wall time and CPU time are recorded in doc/ci_time.rst for each landing. The whole run must fit
in 12,000 CPU s, so that a 2-core machine finishes it within its 120 minutes, and it aims at 45
minutes on eight cores. The clean clone of commit 76fa7d7 took 37.5 minutes and 16,973 CPU s on
eight cores, within the 45 minutes and over the 12,000 CPU s, against 71.5 minutes and 32,310 CPU s
for commit 5141962. The lane decks took 41 to 42% less CPU than in that run (976 to 1070 s against
1667 to 1812 s a corner), with few devices changed, so most of the
difference is the machine's load and not the design. Nearly all of the work is the evaluation of
the PSP instances of tx_driver and tx_top (doc/ci_time.rst, Where the CPU goes). No 2-core run was
made.
The benches run their independent block runs side by side, on as many
workers as the job has cores, and the tests run at the lowest priority beside the sign-off. Each
bench prints the count of ngspice runs it made, and `make test` prints the CPU of each test module.
Long design sweeps that are not part of CI are make targets, and their figures are in doc/sweeps.rst.

## Getting started

The project needs ngspice 45 (with d_cosim and Icarus's ivlng library), xschem, Magic, Icarus
Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (by default
/opt/orfs/flow), the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2), Python 3.11, a
Python with KLayout's module (`$PYTHON_EXE`, by default /opt/eda/bin/python3), g++ for the IBIS-AMI
model, and the `signoff` tool. requirements.txt brings pyibis-ami 10.1.0 (with click, empy, parsec
and traits), which loads and runs the built model in the tests and in the lane bench. signoff is the project's sign-off: `signoff run signoff/sst_tx.toml` runs the benches
at every corner and holds each figure to the specification, and only a last line of SIGNOFF PASS is
signed off. Items not yet met are listed in signoff/pending.

Two commands do the whole set-up on a fresh machine:

```
make lane     # Python environment, netlists, then the transistor lane at tt
make test     # Python environment, netlists, the drawn output stage, then every test
```

`make lane` calibrates on the corner's replica, trains the model, runs the transistor lane at the
model's setting and aggressor phase, prints the errors, the bits compared, the eye height and width
at the far-end pad and the model's agreement, and writes doc/eye_tt.png, doc/training_tt.png and
doc/bathtub_tt.png. `bash .ci/run` is what CI runs: it installs its packages, builds every netlist
from its xschem source and the output stage from its layout script, prints signoff/pending, runs
`make test` on a worker for each core at the lowest priority beside signoff's run of
signoff/sst_tx.toml, and then runs signoff on the other configurations in signoff/. It prints the
wall time of each phase and, at its end, its CPU time.

Other targets (`CORNER=tt`, `slow` or `fast` where a bench takes one):

| target | what it does |
|---|---|
| `make netlists` | netlists every cells/*.sch into build/netlist |
| `make layout` | draws tx_outstage in Magic, adds the resistor layers Magic leaves out, extracts it and plots doc/layout_tx_outstage*.png |
| `make extract` | `signoff extract` of the drawn tx_outstage into build/extracted, which tests/test_outstage.py counts |
| `make outstage` | return loss of tx_outstage alone at the codes its own search finds, at `CORNER` (and `TEMP`) |
| `make model` | model bench at tt with the training trace and the bathtub |
| `make zcal`, `make deemph`, `make rloss`, `make supply`, `make energy` | one block bench at `CORNER` |
| `make driver-power` | power of the segment logic, pre-driver data chains and shunt-gate chains at tt |
| `make zcal-drift` | codes found at -40 and 25 C, impedance at 105 C (doc/calibration.rst) |
| `make replica-tables` | rewrites tests/cases/replica_*.txt from the replica's block runs |
| `make balance-table` | rewrites rtl/balance_table.mem from supply-bench runs at balance codes 0 and with each class alone at code 15, at the ripple row's seven points |
| `make rtl-bench`, `make reset-test` | the logic bench and the reset test in Icarus |
| `make lint`, `make synth` | Verilator lint and Yosys synthesis of tx_digital on the kit's cells |
| `make flow` | tx_digital through the kit's OpenROAD flow, then routed slack at slow and fast (benches/flow.py) |
| `make deemph-sweep`, `make lane-sweep` | the lane at several settings (tt, or every corner), tables in doc/ |
| `make ami` | the IBIS-AMI model from ami/sst_tx_taps.txt (or `AMI_PARAMS`) into build/ami, with sst_tx.ami and sst_tx.ibs beside it |
| `make ami-params` | rewrites ami/sst_tx_taps.txt from the model bench at `CORNER` |
| `make ibis` | rewrites ami/sst_tx.ibs from tx_driver's block runs at tt, slow and fast |
| `make ibis-check` | the ramps and V-t tables of ami/sst_tx.ibs against fresh tx_driver edge runs at tt, slow and fast |

The model, lane, energy, deemph and zcal benches run their independent block runs side by side, one
forked worker and one single-threaded ngspice each, on every core. `SST_TX_WORKERS=N` caps the
workers of each group, and `SST_TX_WORKERS=1` runs the blocks in turn in the bench's own process.
Benches share no results and keep no cache: each bench and each test makes every ngspice run it
reads, in run folders of its own, and a bench's cpu_s and ngspice_runs are those of the runs it made.
One bench may read several analyses from one run of a deck, and none makes the same run twice.

## Design

| block | file | what it is | devices |
|---|---|---|---|
| tx_clkbuf | cells/tx_clkbuf.sch | tapered clock inverters with cross-coupled outputs, por_n synchroniser on ck | 63 |
| tx_div2 | cells/tx_div2.sch | static divide-by-two with asynchronous reset, three in a ripple chain | 46 |
| tx_mux2 | cells/tx_mux2.sch | half-rate 2:1 with retiming latches and transmission-gate select | 36 |
| tx_linedec | cells/tx_linedec.sch | half-rate decode of the segment lines and the class line trans_steady from the four retimed streams | 104 |
| tx_ser8 | spice/tx_ser8.spice | 8:4 and 4:2 stages, previous-slot stages on ck2, stream flops on ck, tx_linedec and one 2:1 per line | 860 |
| tx_segctl | cells/tx_segctl.sch | segment logic of s8 to s1, one inverter per line, lines picked by static enables | 140 |
| tx_segdrv | cells/tx_segdrv.sch | segment logic of s15, which only drives, with the same line inverters; its first inverters delay s15 for the pad-edge stagger | 48 |
| tx_predrv_trim | cells/tx_predrv_trim.sch | pre-driver of s15, a static code select and a two-inverter taper per finger, no shunt chain | 124 |
| tx_predrv_trim8 | cells/tx_predrv_trim8.sch | pre-driver of s8, sized for its fingers and shunt gate | 140 |
| tx_predrv_trim4 | cells/tx_predrv_trim4.sch | pre-driver of s4, sized for its fingers and shunt gate | 140 |
| tx_predrv_fixed | cells/tx_predrv_fixed.sch | pre-driver of an untrimmed segment | 36 |
| tx_outstage | cells/tx_outstage.sch, layout/tx_outstage.tcl | both pads, 12 segments, rppd legs, shunt legs, vmid decoupling, drawn in Magic | 144 |
| tx_balance | cells/tx_balance.sch | off-pad vddtx bleed, four binary rppd legs whose code selects gate their drive, gates on vdd; one set on trans_b, one on trans_steady | 54 |
| tx_driver | spice/tx_driver.spice | segment logic, 12 pre-drivers, tx_outstage, two tx_balance | 2000 |
| tx_top | spice/tx_top.spice | clocks, serializer and driver of one lane | 3061 |
| tx_replica | cells/tx_replica.sch | copies of the s8 pull-up and pull-down legs on codes of their own, and of the s8 shunt leg | 112 |
| tx_zqref | cells/tx_zqref.sch | 3/4 vddtx and 1/4 vdd taps, each from four matched 2.5 kohm rhigh units on its own supply, and the shunt step's two bounds, each a mix of vddtx and vdd | 38 |
| tx_comp | cells/tx_comp.sch | NMOS- and PMOS-input StrongARM comparators with input swap and SR latches | 84 |
| tx_cal | spice/tx_cal.spice | calibration block beside tx_top | 234 |
| tx_digital | rtl/*.sv, flow/ | logic on clk_word (ser16to8's register on clk_ser), routed by the OpenROAD flow | 2122 cells |

Leaf cells are xschem schematics in cells/, each drawn by hand as its circuit, with the reason for
each size beside its device. The blocks above them are SPICE in spice/. Every designed resistor and
capacitor is the kit's (rppd, rhigh, cap_cmim). Wire loads are plain capacitors marked as estimates,
except in tx_outstage, which is drawn (doc/layout.rst) and simulated from Magic's extraction.
The kit's device models compute junction areas from width and finger count. tx_top has separate
supplies for the clocks (vdd_ck), the serializer (vdd_ser), the driver logic and pre-drivers (vdd)
and the output stage (vddtx), so the driver's switching current stays off the clock edges and the
energy bench can split power by block. tx_cal is a block of its own beside tx_top, and neither the
lane nor the energy bench contains it.

The segment modes are decoded in the RTL (rtl/deemph_decode.sv) from rtl/deemph_table.mem, which
the Python side reads through sst_tx/deemph.py. Setting k makes k/32 of the pad's conductance neutral
on non-transition bits, so its nominal de-emphasis is 20 log10(1 - k/32) dB. The shunt legs' gates sit
near vdd/2 and are not trimmed, so the decode takes one of three tracks of the table. The nominal
track makes exactly k/32 neutral, the strong track (shunt legs strong against the drive legs, as at
fast) one row less from setting 5 up, and the weak track (shunt legs weak, at
slow in the cold) one row more from setting 6 up. The track comes from a third calibration step on a
copy of s8's shunt leg in tx_replica, never from the drive codes. Each
segment gets static enables, as in the table below. doc/segment_logic.rst describes the segment logic, and
doc/registers.rst the register map.

| enables of a segment | transition bit | non-transition bit |
|---|---|---|
| drive | drives the bit | drives the bit |
| drive, shunt | drives the bit | pull-up and pull-down off, shunt to vmid on |
| drive, up | drives the bit | pull-up on (txn: pull-down on) |
| drive, down | drives the bit | pull-down on (txn: pull-up on) |
| shunt alone | shunt to vmid on | shunt to vmid on (a segment parked for reduced swing) |
| none | off | off |

A transition bit also charges the pads, the inner nodes and the shunt nodes from vddtx, so it draws
more than a non-transition bit of the same DC current, and the first non-transition bit of a run
draws differently from the later ones. tx_balance makes the difference up with a bleed from vddtx to
vss. tx_driver holds two instances: the steady set on trans_b bleeds on every non-transition bit,
and the trans_steady set on its own class line on a transition after a non-transition bit. Each is
four binary legs of rppd with an NMOS switch, about 0.25 mA a step at tt, on its own 4-bit code of
bal_code[7:0], and each leg's code select passes the set's arm node only while its code bit is high,
so a leg at code 0 never switches. The path from a line to a leg's gate has the shunt-gate path's
stages and inversions, so a leg conducts in the window where the shunts change. It touches neither pad. The codes come from rtl/balance_table.mem, which
deemph_decode indexes by the same track and setting as the decode table and registers on the same
clk_word edge. `make balance-table` writes the table from supply-bench runs at codes 0 and with
each set alone at code 15, at every corner at -40 and 105 C and at tt and 25 C. Setting 16 of each track takes
the codes with the lowest worst ripple over that track's points, judged on every bit, and the other
settings follow the rule written in the table's header.

Calibration is described in doc/calibration.rst. zqcal searches the replica's codes on the
comparator's decisions, with the codes of both input polarities averaged to cancel the offset, and
then compares a copy of s8's shunt leg, bridged between the two calibrated drive copies, with a weak
and a strong bound to pick the shunt track. It copies both codes and the track to the driver on one
clk_word edge after all three steps have passed. The model
(sst_tx/txmodel.py) is described in doc/model.rst. It takes its parameters from block runs at the
corner it runs, picks the de-emphasis setting and the worst aggressor phase, and gives the eye and
error rate at 1e-12 as estimates with 1.5 ps rms random jitter and 1 mV rms noise.

tx_digital goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts under `$FLOW_HOME`)
with the settings in flow/config.mk and the constraints in flow/tx_digital.sdc: clk_word at 156.25
MHz and clk_ser at 312.5 MHz with aligned rising edges, both Liberty corners (slow at 1.08 V and 125
C, fast at 1.32 V and -40 C) repaired together, and a 5% derate. The flow bench then times the
routed design with OpenSTA (flow/sta.tcl) one corner at a time on the flow's parasitics. In the
whole run of this landing, synthesis gave 2122 cells, 33,362 um2 and 306 flip-flops, and the flow
took 341 s on 4 threads. The setup slack is 0.286 ns at slow and 1.001 ns at fast, the hold slack
0.236 ns and 0.071 ns, and the router left no violation. ser16to8's clk_ser flops leave reset through their own synchroniser on clk_ser, and
prbs_chk adds each word's errors to its count one word after the compare, which took the slow
corner's setup slack from -7 ps to 0.317 ns.

The logic bench (rtl/tb/tx_digital_tb.sv) closes the calibration loop around a replica model that
decides on the old code for 2.2 ns after each change (tx_comp's decision time at slow) and repeats
every bring-up with one comparison of each vote inverted. It checks that a reference fault ends at
the end of the code range within the search's own length, times out the pull-up and pull-down steps
and a recalibration, and exercises the checker on dead loopbacks, switches of pattern, bit slips and
both PRBS polarities. The shunt step runs on the replica tables of tt, slow, fast and slow at
-40 C with comparator offsets up to 12 mV either way, on a split at both bounds, and with an open
shunt copy, which must fail the step. The bench writes to every address, reads every register back
in all 32 CONTROL modes, reads STATUS in every step of a bring-up, ends steps on the last cycle of
their time-out and runs a good calibration after a time-out. It drops the checker's lock on a
clear's edge, sends a word of exactly eight errors and 70,000 errors, which must saturate the
count. The reset test checks that ser16to8's clk_ser flops leave reset through their own
synchroniser. doc/registers.rst has the register map and the checker's lock rule.

The channel in channel/ is the project's own model of the module flex and package, not a standard's
channel. It is a coupled RLGC ladder for the victim and two aggressor pairs, with a sqrt(f) skin
branch and a dielectric branch in each section and a lossless line for the delay, fitted by
channel/fit.py. doc/channel_loss.png shows its loss and crosstalk.

## Verification

| test | what it checks |
|---|---|
| tests/test_channel.py | loss and crosstalk of the channel at 1.25 GHz, the loss split, pulse against the inverse FFT of S21, 36 mV from a 1010 aggressor |
| tests/test_clocks.py | ck2, ck4 and clk_word phases against ck after each release of por_n |
| tests/test_serializer.py | every segment line and class line against the function of the bits sent at 25, 50 and 75% of every UI of a PRBS7 period, settle leads of every tx_mux2, bit order of tx_ser8, serializer, line and clock power |
| tests/test_driver.py | segment logic against the enable rules, line skew of tx_ser8 into tx_driver's input stage at settings 1, 8 and 16 (one transient a corner, the setting stepped between words), the pre-drivers' code selects, break-before-make overlap, dead time and the shunt's turn-on and turn-off against its leg on every leg, pad edge, setting 16, shunt-to-drive resistance over temperature |
| tests/test_redraw.py | each redrawn leaf's netlist against its netlist from before the redraw, with the devices of tx_clkbuf resized since then listed |
| tests/test_bleed.py | tx_balance on tx_driver at tt: at the top codes every bit class but a transition after a transition gains its set's bleed (0.6 to 1.5 times 15 units of 0.1 pC), and a transition after a transition less than 0.3 pC, over 24 bits of PRBS7 against codes 0 |
| tests/test_lines.py | every segment line and the class line of every bit history, line PWL edges and the bench line drivers |
| tests/test_outstage.py | at most 150 devices in tx_outstage's schematic and in Magic's extraction of its layout, the same count in the merged extraction, each txp port's capacitance against its txn twin |
| tests/test_layout_finish.py | the resistor layers that layout/finish.py adds, on a small GDS, and its refusal of bad resistor lists |
| tests/test_outstage_bench.py | the outstage bench's code search, return loss, worst state and gate levels on known answers, and its refusal of bad records |
| tests/test_deemph.py | decode table, segment enables and their refusals |
| tests/test_zcal.py, test_zqsearch.py | calibration measurements, replica tables, the replica copy of s8, the code search in Icarus |
| tests/test_rtl.py | logic bench, reset test, Verilator lint, Yosys synthesis, PRBS15 and PRBS31 first bits from their polynomials, four planted checker and decode faults each caught by its own bench line |
| tests/test_ibis.py | the committed IBIS file: pyibis-ami reads it without a warning, its header codes are zqcal's, and its ramps and V-t tables lie within 1% and 5 mV of fresh tx_driver edge runs at each corner; the generator's tables, ramps, pad capacitance and file reader on known inputs, and their refusals of bad ones |
| tests/test_ami.py | the IBIS-AMI model: the post-cursor of a unit impulse and AMI_Init against AMI_GetWave at every setting on 1, 2.5, 5 and 10 ps grids, refusals of bad grids, sizes and parameter strings through ctypes and pyibis-ami, the library's symbol versions, the parameter file |
| tests/test_replica_model.py | the logic bench's replica model: decisions on the old code within its decision time, stale votes counted, one upset in every vote |
| tests/test_decision_time.py | the zcal bench's comparator decision time on waveforms with known delays |
| tests/test_flow.py | the flow bench's reading of its slack reports and the router's violation count |
| tests/test_txmodel.py | the model on pulses with known answers, 36 mV from a 1010 aggressor |
| tests/test_drivestate.py, test_blockbenches.py | the static driver states and the deemph, rloss, supply and energy measurements |
| tests/test_lane_deck.py | the lane deck on behavioural stand-ins from tests/cases |
| tests/test_spice.py | the ngspice runner's warnings |
| tests/test_wave.py, test_prbs.py, test_bits.py, test_eye.py, test_channel_measure.py | the measurement code on signals with known answers |

Eleven faults are planted by signoff in a copy of the project, each a patch in tests/faults.

| fault | slip | row it must fail |
|---|---|---|
| s15_data_swapped | s15's data and data_b swapped on its instance line in tx_driver | model eye height (15.33, 90.17 and 24.44 mVppd at tt, slow and fast in the fault check of the whole run); at slow and fast the chosen setting's own step goes against the data, and that setting keeps its taps |
| pd_code_reversed | the txn s15 pull-down pre-driver takes the pull-down code in reversed bit order | pull-down impedance (42.6 ohm at tt and -40 C, 60.1 ohm at slow and 105 C, 43.8 ohm at fast and 105 C in the whole run's fault check) |
| zqcal_early_pullup_copy | the pull-up code reaches the driver before the pull-down step has passed | logic bench failures (25 in the whole run's fault check) |
| zqcal_end_of_range_ignored | zqcal's end-of-range detection forced to 0, so a reference fault runs into the time-out | logic bench failures (25 in the whole run's fault check) |
| zqcal_no_settle_wait | no settling wait after a code change, so the first comparison of a vote sees the old code | logic bench failures (17 in the whole run's fault check) |
| zqcal_last_decision | the last comparison in place of the majority of three | logic bench failures (10 in the whole run's fault check) |
| zqcal_split_bound_fails | the shunt step fails on every split at both bounds, even where the offset that the pull-up step saw explains it | logic bench failures (10 in the whole run's fault check) |
| regs_three_bit_decode | register writes decoded on the low three address bits, so a write to 0x8 rewrites CONTROL | logic bench failures (1 in the whole run's fault check) |
| prbs_chk_count_wraps | the checker's error count wraps past 0xFFFF instead of saturating | logic bench failures (1 in the whole run's fault check) |
| s8_data_swapped | s8's data and data_b swapped on its instance line | the pads' impedance test at tt, test_pad_impedance[tt] of tests/test_driver.py (pull-up 134.7 ohm against 45 to 55); the model's eye stayed over its limit with this slip |
| fault_ripple | tx_balance's select gate fed from its input line itself, one inversion short, so each leg set bleeds outside the bits it serves | the bleed test at tt, test_bleed_only_in_its_classes of tests/test_bleed.py (a transition after a transition gains 3.01 pC of bleed at the top codes against 0.01 pC clean, schematic) |
| resistor_contact_copied | in layout/tx_outstage.tcl the bottom contact of each resistor is drawn at its top end, a copy-paste slip | LVS of signoff/tx_outstage.toml (each pad lacks 6 rppd ends, 167 nets in the layout against 143) |

The design review of the plan and what covers each finding is in doc/design_review.rst. Design
failures met on the way, with their causes and fixes, are in doc/failures.rst. CI's wall time is in
doc/ci_time.rst.
