sst_tx datasheet
================

sst_tx is one lane of a 2.5 Gb/s NRZ source-series-terminated (SST) transmitter in IHP SG13G2
1.2 V CMOS. It sits in the retimer chip of a four-lane optical module and drives the laser-driver
input over the module's flex and package. A 16-bit word at 156.25 MHz is split into bytes at
312.5 MHz in the logic, and three stages of half-rate transistor multiplexers serialise the bytes
on clocks divided from a 1.25 GHz clock. Each pad is driven by six segments (s15, s8, s4, s2a, s2b
and s1, 32 units in all), and one post-cursor tap sets the de-emphasis. On a bit without a
transition, part of each pad's conductance is made neutral, either as a P-to-N shunt to the
mid-rail node vmid or as a split pull-up and pull-down pair, so the output impedance stays at
50 ohm. The aim of the shunt is that the output stage draws nearly the same charge on every bit,
which the supply ripple row holds within 10% at every corner and temperature. ZQ calibration trims
the pull-up and pull-down codes against two external 600 ohm resistors.

The IP is delivered as three blocks. tx_top holds the clocks, the serializer and the driver
(spice/tx_top.spice, 3267 devices), tx_cal holds the calibration replica, reference taps and
comparators (spice/tx_cal.spice, 180 devices), and tx_digital holds the logic in SystemVerilog
(rtl/). Only the output stage tx_outstage is drawn (560 by 37.7 um), and tx_digital has been
placed and routed by the kit's OpenROAD flow (34,450 um2). Every other block exists as schematics
only.

::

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
    |          trans and complements, three class lines                     |
    | tx_driver: tx_segctl x5, tx_segdrv (one inverter per line each),      |
    |            tx_predrv_trim/trim8/trim4/fixed x12 (inverter tapers),    |
    |            tx_outstage (12 segments, shunt legs, vmid)                |---> txp, txn
    | tx_cal: tx_replica, tx_zqref, tx_comp                                 |<--> zq_pu, zq_pd
    +-----------------------------------------------------------------------+
    txp/txn -> 200 fF -> coupled RLGC channel (+2 aggressors) -> 200 fF -> 100 ohm (bench)

Pins
----

tx_top's ports, in the order of its subcircuit line:

.. list-table::
   :header-rows: 1
   :widths: 24 8 16 52

   * - Port
     - Direction
     - Domain
     - Function
   * - ckin_p, ckin_n
     - in
     - vdd_ck
     - 1.25 GHz complementary clock. ck follows ckin_p and ckb follows ckin_n, and every clock of
       the lane and the logic is divided from ck.
   * - por_n
     - in
     - vdd_ck
     - power-on reset, active low. It resets the dividers asynchronously and is released to them
       on the second rising ck. The same net goes to tx_digital.
   * - ser0 to ser7
     - in
     - vdd_ser, clk_ser
     - the byte from tx_digital, ser0 sent first
   * - clk_ser
     - out
     - vdd_ck
     - 312.5 MHz, ck divided by four. It clocks the byte register of tx_digital, whose clock tree
       is its load.
   * - clk_word
     - out
     - vdd_ck
     - 156.25 MHz, ck divided by eight, the clock of tx_digital
   * - s15_drive, s8_drive, s8_shunt, s8_up, s8_down, and the same four for s4, s2a, s2b and s1
     - in
     - vdd, static
     - the 21 segment enables from tx_digital (De-emphasis)
   * - bs0 to bs3, bts0 to bts3
     - in
     - vdd, static
     - tx_balance codes from tx_digital's balance table, one for each leg set: bs for every
       non-transition bit, bts for a transition after a non-transition bit, bit 0 the least
       significant. Each step adds about 0.25 mA at tt to the vddtx bleed in the bits its set
       serves.
   * - pu0 to pu5, pd0 to pd5
     - in
     - vdd, static
     - pull-up and pull-down codes from tx_digital, pu0 and pd0 the least significant bits. A
       higher code turns more fingers on.
   * - drv_en
     - in
     - vdd
     - high lets the segment logic drive. Low turns every segment off.
   * - txp, txn
     - out
     - vddtx
     - the differential output pads
   * - vdd_ck
     - supply
     -
     - clock buffer and dividers
   * - vdd_ser
     - supply
     -
     - serializer
   * - vdd
     - supply
     -
     - segment logic and pre-drivers
   * - vddtx
     - supply
     -
     - output stage
   * - vss
     - ground
     -
     -

tx_cal is placed beside tx_top. Its ports are:

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Port
     - Direction
     - Function
   * - rep_en, rep_step, comp_swap, comp_clk
     - in
     - replica on, step select (0 the pull-up copy and the NMOS comparator on zq_pu, 1 the
       pull-down copy and the PMOS comparator on zq_pd; in the shunt step both copies stay on and
       only the comparator changes), comparator input swap and comparator clock, all from tx_digital
   * - rep_shunt, rep_bound
     - in
     - shunt step on (the s8 shunt-leg copy bridged between the two drive copies) and the bound on
       tap_hi (0 weak, 1 strong), from tx_digital
   * - rep_pu0 to rep_pu5, rep_pd0 to rep_pd5
     - in
     - the replica's own codes from tx_digital, rep_pu0 and rep_pd0 the least significant bits
   * - comp_out
     - out
     - the decision of the selected comparator, to tx_digital
   * - zq_pu, zq_pd
     - inout
     - the reference pins, 600 ohm to vss and 600 ohm to vdd on the board
   * - vdd, vddtx, vss
     - supply
     - logic and comparators, replica legs, ground

tx_digital connects to both blocks and to the chip. Every port is on clk_word except ser, which
is on clk_ser.

.. list-table::
   :header-rows: 1
   :widths: 30 10 25 35

   * - Port
     - Direction
     - Connects to
     - Function
   * - clk_word, clk_ser
     - in
     - tx_top clk_word, clk_ser
     - logic clock and byte clock
   * - por_n
     - in
     - the chip's power-on reset, with tx_top's por_n
     - resets the logic asynchronously and is released through two flip-flops on clk_word
   * - data_in[15:0]
     - in
     - the chip core
     - mission data, bit 0 sent first, taken while CONTROL.pattern_en is 0
   * - chk_data[15:0]
     - in
     - the words to be checked, for example a loopback
     - input of the PRBS checker
   * - reg_addr[3:0], reg_wdata[15:0], reg_we
     - in
     - the chip's control
     - register write port (Registers)
   * - reg_rdata[15:0]
     - out
     - the chip's control
     - register read data, combinational from reg_addr
   * - ser[7:0]
     - out
     - tx_top ser0 to ser7
     - the byte, low byte of each word first
   * - the 21 segment enables
     - out
     - tx_top, same names
     - decoded from the setting, the swing and the codes
   * - pu_code[5:0], pd_code[5:0]
     - out
     - tx_top pu0 to pu5, pd0 to pd5
     - driver codes, which change on the same clk_word edge as the enables
   * - bal_code[7:0]
     - out
     - tx_top bs0 to bs3 (bits 3 to 0), bts0 to bts3 (7 to 4)
     - balance codes, from the setting and the shunt track on the same edge as the enables
   * - drv_en
     - out
     - tx_top drv_en
     - high once calibration has passed
   * - rep_en, rep_step, rep_shunt, rep_bound, comp_swap, comp_clk
     - out
     - tx_cal, same names
     - replica and comparator control during calibration
   * - rep_pu_code[5:0], rep_pd_code[5:0]
     - out
     - tx_cal rep_pu0 to rep_pu5, rep_pd0 to rep_pd5
     - replica codes
   * - comp_out
     - in
     - tx_cal comp_out
     - comparator decision

The parameters of tx_digital keep their defaults in the product: SETTLE_CYCLES 1024, CAL_TIMEOUT
8192, SHUNT_TIMEOUT 1024, COMPARES 3 and COMP_SETTLE 1. DEEMPH_TABLE names rtl/deemph_table.mem and BALANCE_TABLE
rtl/balance_table.mem, which are read when the design is elaborated.

Registers
---------

The register block sits on a plain parallel port in the clk_word domain. A write takes effect on
the rising clk_word edge at which reg_we is high, and reads are combinational. Unused bits read as
0. CONTROL is written whole, so a write that requests a recalibration must also carry the data
source, pattern and override as they are to stay. The field descriptions, the refused writes, the
checker's lock rule and the sequencer states are given in full in *tx_digital registers*.

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 10 54

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x0
     - CONTROL
     - read/write
     - 0x0002
     - 0 recal, 1 pattern_en, 3:2 pattern (0 PRBS7, 1 PRBS15, 2 PRBS31, 3 FIXED_WORD),
       4 error_clear, 5 override, 6 prbs_invert
   * - 0x1
     - DEEMPH
     - read/write
     - 0x0000
     - 4:0 setting (0 to 16), 10:8 swing (parks s1, s2b and s4, one bit each)
   * - 0x2
     - FIXED_WORD
     - read/write
     - 0x00FF
     - 15:0 word sent when pattern is 3, bit 0 first
   * - 0x3
     - OVERRIDE
     - read/write
     - 0x2020
     - 5:0 pull-up code, 13:8 pull-down code, 15:14 shunt track (0 nominal, 1 strong, 2 weak),
       used while CONTROL.override is 1
   * - 0x4
     - CODES
     - read only
     - 0x2020
     - 5:0 pull-up code, 13:8 pull-down code, 15:14 shunt track in use
   * - 0x5
     - REPLICA
     - read only
     - 0x2020
     - 5:0 rep_pu_code, 13:8 rep_pd_code
   * - 0x6
     - STATUS
     - read, write 1 to clear bits 6 and 8
     - 0x0000
     - 0 cal_done, 1 cal_fail, 2 timeout, 3 drv_en, 4 cal_busy, 5 chk_locked, 6 lock_lost,
       8 refused, 14:12 sequencer state
   * - 0x7
     - ERROR_COUNT
     - read only
     - 0x0000
     - 15:0 checker errors counted while locked, saturating
   * - 0x8 to 0xF
     - none
     - none
     - reads 0
     - every write is refused

Note that tx_digital leaves reset with pattern_en at 1, so it sends PRBS7 from the generator until
CONTROL selects data_in. DEEMPH leaves reset at setting 0, with no de-emphasis. A DEEMPH write with a
setting above 16, or with a swing that parks a segment which any track's row of that setting uses
for de-emphasis, is refused and sets STATUS.refused.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - data rate
     - 2.5 Gb/s NRZ
   * - supplies
     - 1.2 V +-5% (1.14 to 1.26 V) on each of vdd_ck, vdd_ser, vdd and vddtx. The domains are
       kept apart so the driver's switching current stays off the clock edges. vdd and vddtx may
       differ by up to 0.12 V within that range: the zcal bench runs vdd at 1.26 V with vddtx at
       1.14 V and the reverse at every corner, and each bring-up ends with the driver on and both
       pads at 48.4 to 51.0 ohm. With vddtx above vdd at fast the shunt step picks the nominal
       track, and setting 16 then reads 0.54 dB from nominal (track check, *ZQ calibration*). The
       other rows were run with the four supplies equal.
   * - temperature
     - -40 to 105 C
   * - clock
     - 1.25 GHz on ckin_p and ckin_n, through the tapered inverter clock buffers of tx_clkbuf. The
       benches drive the two pins with complementary full-swing clocks through 50 ohm with 50 ps
       edges.
   * - word clock
     - clk_word at 156.25 MHz and clk_ser at 312.5 MHz, both divided from ck in tx_top, with
       aligned rising edges
   * - calibration clock
     - comp_clk, clk_word divided by 8, running only during a calibration run
   * - reference resistors
     - 600 ohm from zq_pu to vss and 600 ohm from zq_pd to vdd, outside the chip
   * - load
     - a 100 ohm differential receiver through the module's flex and package (The channel)

The logic's timing was closed on the kit's Liberty corners, slow at 1.08 V and 125 C and fast at
1.32 V and -40 C, with a 5% derate. While por_n is low the dividers are held in reset, so clk_word
and clk_ser stand still. A missing ckin stops every clock of the logic, so the logic can't report
it.

The analog rows of the sst_tx specification are signed off at three corners. slow also takes the
kit's wcs resistor, capacitor and HBT models and fast its bcs models. Rows marked -40 and 105 C run
at both temperatures on the corner's process and supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
   * - tt
     - tt
     - 1.2 V
     - 25 C
   * - slow
     - ss
     - 1.14 V
     - 105 C
   * - fast
     - ff
     - 1.26 V
     - -40 C

Electrical characteristics
--------------------------

Every figure below is from transistors simulated in ngspice 45 unless it says model. The source
column reads as follows:

- extracted: tx_outstage from Magic's extraction of its layout (capacitance only), every other
  block from its schematic with the kit's junction areas and estimated wire loads
- schematic: every block from its schematic, tx_outstage without wire loads
- model: the transmitter and channel model, an estimate with 1.5 ps rms random jitter and 1 mV rms
  noise

Unless a row names another run, a figure comes from the whole run, which is ``.ci/run`` on a clean
clone of commit df139d8 with an empty HOME, on eight cores. It ran ``signoff run signoff/sst_tx.toml``
whole, with codes and shunt track from zqcal on each corner's replica and the setting and aggressor
phase from the model. Every 2.5 Gb/s row of the sst_tx specification is met. The rows of the 3 Gb/s
mode have no bench yet and stand in signoff/pending. Each bench is named as signoff names it.

.. list-table::
   :header-rows: 1
   :widths: 19 12 12 12 12 11 22

   * - Figure
     - tt
     - slow
     - fast
     - Limit of the sst_tx specification
     - Source
     - Run
   * - PRBS7 errors, both aggressors switching
     - 0 of 140 bits
     - 0 of 140 bits
     - 0 of 140 bits
     - 0 errors in at least 127 bits
     - extracted
     - lane bench
   * - eye height at the far-end pad
     - 504.5 mVppd
     - 421.4 mVppd
     - 553.9 mVppd
     - at least 200 mVppd (stretch 300 mVppd)
     - extracted
     - lane bench
   * - eye width at the far-end pad
     - 0.863 UI
     - 0.803 UI
     - 0.856 UI
     - at least 0.6 UI
     - extracted
     - lane bench
   * - de-emphasis setting, aggressor phase and shunt track of the lane
     - 10, 0.4375 UI, nominal
     - 11, 0.4375 UI, nominal
     - 10, 0.5 UI, strong
     -
     - model
     - lane and model benches
   * - eye height and width at 1e-12, the worse of even and odd bits
     - 409.1 mVppd, 0.769 UI
     - 334.4 mVppd, 0.736 UI
     - 448.0 mVppd, 0.772 UI
     - at least 200 mVppd and 0.6 UI
     - model, on block runs of the extracted output stage
     - model bench
   * - crosstalk-only closure
     - 192 mVppd
     - 177 mVppd
     - 207 mVppd
     -
     - model
     - model bench
   * - model eye height against transistors, same bits
     - 0.0%
     - 0.7%
     - 0.8%
     - within 20%
     - model and extracted
     - lane bench
   * - pull-up / pull-down impedance after calibration, -40 C
     - 49.2 / 49.5 ohm
     - 50.3 / 50.1 ohm
     - 48.4 / 48.7 ohm
     - 45 to 55 ohm
     - extracted
     - zcal bench, zqcal RTL in the loop
   * - the same at 105 C
     - 49.7 / 49.8 ohm
     - 50.7 / 50.7 ohm
     - 48.7 / 49.0 ohm
     - 45 to 55 ohm
     - extracted
     - zcal bench
   * - the same with vdd 1.26 V and vddtx 1.14 V, and with vdd 1.14 V and vddtx 1.26 V, at the
       corner's temperature
     - 49.7 / 49.4 and 49.6 / 50.0 ohm
     - 50.7 / 50.1 and 50.5 / 51.0 ohm
     - 48.4 / 48.4 and 48.4 / 49.5 ohm
     - 45 to 55 ohm, and the bring-up ends with the driver on (it does at all six points)
     - extracted
     - zcal bench
   * - impedance in 10 mismatch samples, 25 C
     - 48.7 to 50.4 ohm
     -
     -
     - 45 to 55 ohm
     - extracted
     - zcal bench
   * - differential return loss up to 1.25 GHz at the pads of tx_driver, worse of drive and shunt
       states, -40 / 105 C
     - 21.3 / 21.2 dB
     - 17.2 / 20.6 dB
     - 20.8 / 20.7 dB
     - at least 10 dB
     - extracted
     - rloss bench
   * - the same for the drawn output stage alone, drive state
     - 20.7 / 20.9 dB
     - 21.4 / 21.6 dB
     - 20.0 / 20.2 dB
     - at least 10 dB
     - extracted
     - outstage bench (signoff/tx_outstage.toml)
   * - largest de-emphasis error from nominal, settled states and isolated non-transition bits,
       -40 / 105 C
     - 0.23 / 0.29 dB
     - 0.29 / 0.29 dB
     - 0.30 / 0.33 dB
     - at most 0.5 dB
     - extracted
     - deemph bench
   * - the same, settled states alone
     - 0.23 / 0.29 dB
     - 0.19 / 0.14 dB
     - 0.19 / 0.18 dB
     -
     - extracted
     - deemph bench
   * - largest step between adjacent settings, -40 / 105 C
     - 0.58 / 0.53 dB
     - 0.59 / 0.56 dB
     - 0.60 / 0.58 dB
     - at most 1.0 dB
     - extracted
     - deemph bench
   * - de-emphasis of setting 16, -40 / 105 C
     - 6.25 / 6.30 dB
     - 6.11 / 5.91 dB
     - 6.03 / 6.05 dB
     - at least 5.5 dB
     - extracted
     - deemph bench
   * - supply ripple at setting 16 with tx_balance, -40 / 105 C
     - 5.71 / 4.39%
     - 6.23 / 4.29%
     - 4.60 / 5.13%
     - at most 10%
     - extracted
     - supply bench, tx_driver into the channel with its 100 ohm receiver and quiet aggressor
       lines, 127 bits of PRBS7, output-stage supply (vddtx), balance codes (steady,
       trans_steady) 9, 2 on the nominal track (tt, slow at 105 C), 11, 3 on the weak track (slow
       at -40 C) and 13, 1 on the strong track (fast), fitted into the channel at these six points
       and at tt and 25 C, bit windows opening 50 ps ahead of the pad crossing;
       ``signoff sim signoff/sst_tx.toml supply``
   * - supply ripple at setting 16 in 3 mismatch samples, 25 C, each calibrated on its own replica
     - 5.11, 4.14 and 4.93%
     -
     -
     - at most 10%
     - extracted
     - supply bench into the channel, output-stage supply (vddtx), codes 25/21, 28/20 and 28/21 on
       the nominal track, bit windows opening 50 ps ahead of the pad crossing; the balance fit
       never saw these samples
   * - energy per bit at setting 16
     - 8.70 pJ/bit
     -
     -
     - at most 11 pJ/bit at tt
     - extracted
     - energy bench on zqcal's codes 26/21 and nominal track, tx_top into the channel, 128 bits
       (a whole PRBS7 period), tx_balance at codes 9, 2
   * - pad edge, 20 to 80%, setting 0
     - 54.3 ps
     - 75.5 to 75.8 ps
     - 38.2 ps
     - none (design target 60 to 80 ps, missed at tt and fast)
     - schematic
     - tests/test_driver.py, setting 0 run, on the inverter pre-drivers
   * - worst overlap of a leg's pull-up and pull-down, every leg of both pads
     - 4.0 ps
     - 0.4 ps
     - 7.6 ps (s2a, s2b)
     - none (design target 5 ps at fast, missed there)
     - schematic
     - tests/test_driver.py, settings 16 and 15, on the inverter pre-drivers
   * - worst dead time, every leg of both pads
     - 5.2 ps
     - 17.8 ps (s1)
     - 3.4 ps
     - none (design target 15 ps at slow, missed there)
     - schematic
     - tests/test_driver.py, settings 16 and 15, on the inverter pre-drivers
   * - shunt turn-on against its leg's drive turn-off, furthest either side
     - 10.9 ps
     - -33.6 ps (s1)
     - 13.4 ps
     - none (design target within 20 ps, missed at slow)
     - schematic
     - tests/test_driver.py, settings 16 and 15, on the inverter pre-drivers
   * - shunt turn-off against its leg's drive turn-on, furthest either side
     - 12.4 ps
     - -35.6 ps (s4)
     - 17.1 ps
     - none (design target within 20 ps, missed at slow)
     - schematic
     - tests/test_driver.py, settings 16 and 15, on the inverter pre-drivers
   * - shunt gates fully on for each non-transition run, setting 16
     - 8 of 8 runs
     - 8 of 8 runs
     - 8 of 8 runs
     - none (design target every run)
     - schematic
     - tests/test_driver.py in the whole run
   * - line skew of the eight lines, tx_ser8 into tx_driver's input stage, settings 1, 8 and 16
     - 1.8 to 2.2 ps
     - 5.6 to 6.3 ps
     - 1.0 to 1.1 ps
     - none (design target 5 ps, missed at slow)
     - schematic
     - tests/test_driver.py in the whole run

The de-emphasis of setting 0 read 0.00 dB at every corner and at both temperatures in the deemph
bench on the schematic, one point a run (*Design failures*, De-emphasis off nominal at fast and at
slow in the cold). The whole run met the shallowest-setting row, but its figure is not recorded.

The logic and the drawn output stage are held to these checks:

.. list-table::
   :header-rows: 1
   :widths: 34 26 20 20

   * - Check
     - Result
     - Limit
     - Run
   * - logic bench failures, calibration-fail cases
     - 0, 50
     - 0, at least 1
     - logic bench, RTL in Icarus
   * - unknown outputs after reset, outputs checked
     - 0, 86
     - 0, at least 1
     - reset bench, RTL in Icarus
   * - tx_digital setup / hold slack, routed, 5% derate
     - 0.286 / 0.236 ns at slow, 1.001 / 0.071 ns at fast
     - at least 0
     - flow bench, OpenROAD flow
   * - tx_digital detailed-route violations
     - 0
     - 0
     - flow bench
   * - tx_outstage DRC and LVS
     - no violation, 144 devices and 120 ports match
     - no violation, a match
     - signoff/tx_outstage.toml
   * - tx_outstage devices after extraction
     - 144
     - at most 150
     - tests/test_outstage.py
   * - wiring capacitance of each pad in tx_outstage
     - 33.1 fF on txp and on txn
     -
     - tests/test_outstage.py

Calibration
-----------

The pull-up and pull-down codes are trimmed against the two 600 ohm resistors. tx_replica holds a
copy of the s8 pull-up leg on zq_pu and a copy of its pull-down leg on zq_pd. 600 ohm is three
times the 200 ohm of s8, so at balance the pull-up copy, on vddtx, holds zq_pu at 3/4 vddtx and the
pull-down copy holds zq_pd at vdd/4. Each copy then drops a quarter of its own supply with its full
gate drive, as a driving leg does on a transition bit. An NMOS-input comparator decides the pull-up
step against a 3/4 vddtx tap and a PMOS-input comparator the pull-down step against a vdd/4 tap,
so the balance holds with vdd and vddtx apart as well as equal.

After por_n is released, the sequencer waits 1024 clk_word cycles for the references and then
starts zqcal, which runs the pull-up step and then the pull-down step. Each step runs a 6-bit
successive approximation on the replica's own code and then walks one code at a time until the
decision flips, once with comp_swap low and once with it high. We keep the centre of the two flip
points, which cancels the comparator offset. Each decision skips one comp_clk period after a code
change and takes the majority of three comparisons. When all three steps have passed (the shunt step is
below), both codes and the shunt track reach the driver on one clk_word edge, the replica is
switched off, and drv_en goes high 16 cycles later.
A search that reaches either end of the code range, or a step that runs into the 8192-cycle
time-out, sets STATUS.cal_fail, and during bring-up the sequencer then stops in its error state
with the driver off. An open or shorted reference ends its step at code 0 or 63 within 256
clk_word cycles in the logic bench.

A third step then picks the shunt track of the decode table. The shunt legs' transmission gates
sit near vdd/2 and are not trimmed, and in the cold they are weak while the drive legs are strong,
so the track can't be read from the drive codes. In the shunt step both calibrated drive copies
stay on and a copy of the s8 shunt leg is bridged between zq_pu and zq_pd, which puts its middle at
vdd/2 as in mission. The NMOS-input comparator then compares zq_pu with a weak bound (0.543 vddtx
+ 0.069 vdd, which is 0.612 vdd with equal supplies) and a strong bound (0.513 vddtx + 0.079 vdd,
0.592 vdd), each in both comp_swap polarities, and a bound counts only where
both polarities agree, so a pin within the comparator's offset of a bound leaves the track
nominal. Polarities that disagree at both bounds also take the nominal track where the order of the
pull-up step's two flip points on the same comparator shows an offset in that direction. The
PMOS-input comparator then checks zq_pd against tap_lo in both polarities. The step fails if both
bounds are crossed at once, if the polarities disagree at both bounds against the offset that the
pull-up step saw, or if zq_pd does not read above tap_lo in both polarities, which is how an open
shunt copy shows (a working copy holds zq_pd 151 to 212 mV above tap_lo on the four replica tables).
A shorted shunt copy reads as the strong track and is not caught. The step takes six decisions in
192 clk_word cycles and has its own 1024-cycle time-out. The codes and the track reach the driver
on one clk_word edge, and the segment enables and the balance code decoded from them change on the
same edge. tt calibrates onto the nominal track at every temperature, fast onto the strong track,
and slow onto the weak track at -40 C and the nominal one at 105 C. On the schematic the step picks
the track that setting 16 needs at the 9 equal-supply points of the track check (every corner at
-40 and 105 C, tt at 25 C, tt at -40 C and 1.26 V and tt at 105 C and 1.14 V), where the nominal
track is needed wherever its setting 16 is within 0.33 dB of -6.02 dB (``make track-check``, *ZQ
calibration*). With vdd and vddtx at opposite ends of their range it picks the needed track at four
of six points. At fast with vdd at 1.14 V and vddtx at 1.26 V it picks the nominal track, and
setting 16 then reads 0.54 dB from nominal (0.11 dB on the strong track that the point needs). At tt
with vdd at 1.26 V and vddtx at 1.14 V it picks nominal at 0.344 dB, just outside the 0.33 dB
tolerance.
The fast points sit only 3.4 mV (-40 C) and 5.8 mV (105 C) below the strong bound, so a comparator
offset larger than that splits the polarities there and leaves fast on the nominal track, 0.63 dB
from nominal at setting 16. Mismatch at fast has not been simulated.

Writing CONTROL.recal while the driver is on runs the calibration again with drv_en held high, so
the live driver never sees trial codes. The same write in the error state retries the bring-up. A
failed recalibration leaves the codes as they were. With CONTROL.override set the driver takes its
codes from OVERRIDE.

The codes found at each point are below. The codes and impedances come from the zcal bench in the
whole run (extracted). The spare codes and the LSB come from single zcal bench runs on the
schematic, which found the same codes (*ZQ calibration*, Results), and the 25 C row comes only from
those runs. The design keeps at least four spare codes at each end of the 64-code range.

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 18 26 22

   * - Corner
     - Temp (C)
     - Codes pu / pd
     - Impedance pu / pd (ohm)
     - Spare codes pu / pd, below and above
     - LSB pu / pd (% of the leg)
   * - tt
     - -40
     - 23 / 15
     - 49.2 / 49.5
     - 22, 41 / 15, 48
     - 1.05 / 1.34
   * - tt
     - 25
     - 26 / 21
     - 49.7 / 49.8 (schematic)
     - 26, 37 / 21, 42
     - 0.97 / 1.05
   * - tt
     - 105
     - 30 / 34
     - 49.7 / 49.8
     - 30, 33 / 34, 29
     - 0.88 / 0.74
   * - slow
     - -40
     - 42 / 27
     - 50.3 / 50.1
     - 42, 21 / 27, 36
     - 0.67 / 0.93
   * - slow
     - 105
     - 52 / 52
     - 50.7 / 50.7
     - 52, 11 / 52, 11
     - 0.57 / 0.54
   * - fast
     - -40
     - 8 / 8
     - 48.4 / 48.7
     - 8, 55 / 8, 55
     - 1.62 / 1.74
   * - fast
     - 105
     - 13 / 23
     - 48.7 / 49.0
     - 13, 50 / 23, 40
     - 1.40 / 0.98

The fewest spare codes are 11 at the top (slow, 105 C) and 8 at the bottom (fast, -40 C). In ten
mismatch samples at tt the comparator offsets reached -9.0 and 12.6 mV, and the swap left at most
0.44 mV of them (extracted, zcal bench in the whole run).

Drift after one calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Calibration holds the impedance only at the temperature where it ran. ``make zcal-drift``
calibrates at tt at -40 C and at 25 C and measures the pads at 105 C with the codes found
(schematic).

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Calibrated at (C)
     - Codes pu / pd
     - Pull-up at 105 C (ohm)
     - Pull-down at 105 C (ohm)
   * - -40
     - 22 / 15
     - 53.2
     - 58.3
   * - 25
     - 26 / 21
     - 51.3
     - 54.9

A calibration at -40 C used at 105 C leaves the pull-down 17% high, outside the 50 ohm +-10% of the
sst_tx specification, and one at 25 C leaves it 10% high, at the limit. A recalibration must
therefore follow every large change of die temperature.

De-emphasis
-----------

Setting k makes k/32 of each pad's conductance neutral on non-transition bits, so its nominal
de-emphasis is 20 log10(1 - k/32) dB. s15 always drives. The decode in tx_digital
(rtl/deemph_table.mem, which sst_tx/deemph.py reads for the benches) turns the setting into the
21 static enables of tx_driver, and the nominal track uses the rows below. s2a is the split-up half
and s2b the split-down half of a pair. The lane eye is from the de-emphasis sweep at tt
(``make deemph-sweep``, lane on the schematic, PRBS7 with both aggressors switching, 64 bits a
setting, no errors), at the settings it ran.

.. list-table::
   :header-rows: 1
   :widths: 8 10 40 10 10 22

   * - Setting
     - Nominal (dB)
     - Nominal track, segments not driving on non-transition bits
     - Strong track (of 32)
     - Weak track (of 32)
     - Lane eye at tt
   * - 0
     - 0.00
     - none
     - 0
     - 0
     - 507 mVppd, 0.846 UI
   * - 1
     - -0.28
     - s1 shunt
     - 1
     - 1
     -
   * - 2
     - -0.56
     - s2a shunt
     - 2
     - 2
     -
   * - 3
     - -0.86
     - s2a shunt, s1 shunt
     - 3
     - 3
     -
   * - 4
     - -1.16
     - s2a split-up, s2b split-down
     - 4
     - 4
     - 534 mVppd, 0.879 UI
   * - 5
     - -1.48
     - s2a split-up, s2b split-down, s1 shunt
     - 4
     - 5
     -
   * - 6
     - -1.80
     - s4 shunt, s2a shunt
     - 5
     - 7
     - 538 mVppd, 0.887 UI
   * - 7
     - -2.14
     - s4 shunt, s2a shunt, s1 shunt
     - 6
     - 8
     -
   * - 8
     - -2.50
     - s4 shunt, s2a split-up, s2b split-down
     - 7
     - 9
     - 554 mVppd, 0.892 UI
   * - 9
     - -2.87
     - s4 shunt, s2a split-up, s2b split-down, s1 shunt
     - 8
     - 10
     -
   * - 10
     - -3.25
     - s8 shunt, s2a shunt
     - 9
     - 11
     - 544 mVppd, 0.878 UI
   * - 11
     - -3.66
     - s8 shunt, s2a shunt, s1 shunt
     - 10
     - 12
     -
   * - 12
     - -4.08
     - s8 shunt, s2a split-up, s2b split-down
     - 11
     - 13
     - 518 mVppd, 0.860 UI
   * - 13
     - -4.53
     - s8 shunt, s2a split-up, s2b split-down, s1 shunt
     - 12
     - 14
     -
   * - 14
     - -5.00
     - s8 shunt, s4 shunt, s2a shunt
     - 13
     - 15
     -
   * - 15
     - -5.49
     - s8 shunt, s4 shunt, s2a shunt, s1 shunt
     - 14
     - 16
     -
   * - 16
     - -6.02
     - s8 shunt, s4 shunt, s2a split-up, s2b split-down
     - 15
     - 17
     - 444 mVppd, 0.828 UI

The shunt legs are not calibrated, so at fast they are stronger than the drive legs they stand
for and at slow in the cold weaker. The decode therefore reads the driver's codes and picks a
track. The strong track (pull-up code under 18, reached only at fast) takes one row less from
setting 5 up, and the weak track (pull-up code at least 11 above the pull-down code, reached only
at slow in the cold) one row more from setting 6 up, so that each setting still gives its nominal
level. The weak track's setting 16 is 17/32 neutral, whose row level is -6.58 dB. Every other code
pair takes the nominal track. The bounds sit at least four codes from every code pair the zcal
bench found, and the override codes pick the track while CONTROL.override is set.

The project records measured levels for settings 0 and 16 only (Electrical characteristics). For
every other setting the deemph bench reports only the largest error and the largest step.

Supply balance
--------------

The output stage draws the charge of a full-swing bit on every bit within the ripple row's 10%
because tx_balance bleeds from vddtx in the bits that draw less. One leg set bleeds on every
non-transition bit (keyed on trans_b), and one on a transition after a non-transition bit (keyed on
its own class line trans_steady), each with its own code. A transition after a transition draws
the most and gets no bleed. The two classes of non-transition bits, after a transition and after a
non-transition bit, draw within 1.3 to 4.8% of each other at the six points of the ripple row once
the legs switch in the shunt gates' window, so one set serves both. The codes come from the balance
table by setting and shunt track (see Pins for bal_code).

Both pads of a segment switch together at every transition, s15 as the late group of the pad-edge
stagger on both edges, so one pull-up of each leg pair conducts all through the crossing and the
vddtx current has no gap ahead of it (*Segment logic*). The load is that of Operating conditions:
the supply bench drives the channel with its 200 fF pads, the 100 ohm receiver across the far end
and quiet aggressor lines with 100 ohm across each end, as in the lane's own decks. The codes of setting 16 were fitted on such supply-bench runs at the seven
corner points (every corner at -40 and 105 C and tt at 25 C), and the ripple row holds at the six
of them that it judges (Electrical characteristics). Three tt mismatch samples, each calibrated on
its own replica and never seen by the fit, are judged by the row supply_ripple_mismatch. Both rows
measure the charge drawn from the output-stage supply vddtx in each bit, at setting 16, on the
extracted output stage and the codes and track that zqcal finds. Each bit's window is one UI that
opens 50 ps ahead of the pad crossing of the bit's data edge. The figure depends on where the
window sits. Windows that open far enough ahead to hold a transition's whole vddtx current read
above the specification's 10% at slow. The rows read:

.. list-table::
   :header-rows: 1

   * - Point
     - Track
     - Balance codes
     - Ripple
   * - tt, 25 C, mismatch sample 1 (codes 25/21)
     - nominal
     - 9, 2
     - 5.11%
   * - tt, 25 C, mismatch sample 2 (codes 28/20)
     - nominal
     - 9, 2
     - 4.14%
   * - tt, 25 C, mismatch sample 3 (codes 28/21)
     - nominal
     - 9, 2
     - 4.93%

The samples come from ``signoff sim signoff/sst_tx.toml supply`` (the kit's mismatch models with
signoff's fixed seeds 1 to 3). The points between the corners (tt at -40 and 105 C with 1.14 and
1.26 V) were not run into the channel.

Energy
------

The energy row of Electrical characteristics holds tx_top's four supply domains at tt and setting
16, on the codes and shunt track that zqcal finds on the tt replica (26/21, nominal). The energy
bench averages 128 bits, a whole PRBS7 period and one bit, and splits each domain by the blocks on
it (extracted output stage, the whole run of commit df139d8):

.. list-table::
   :header-rows: 1

   * - Block
     - Supply
     - Power at tt
   * - clocks
     - vdd_ck
     - 2.248 mW
   * - serializer (8:4, 4:2 and previous-slot stages)
     - vdd_ser
     - 0.162 mW
   * - line decode, stream flops and line multiplexers
     - vdd_ser
     - 0.987 mW
   * - segment logic
     - vdd
     - 1.004 mW
   * - pre-driver data chains
     - vdd
     - 2.975 mW
   * - pre-driver shunt-gate chains
     - vdd
     - 4.599 mW
   * - tx_balance logic
     - vdd
     - 0.251 mW
   * - tx_balance legs
     - vddtx
     - 1.482 mW
   * - output stage
     - vddtx
     - 8.052 mW

The pre-drivers', tx_balance's and the line stage's currents are read through a 1 mohm meter
resistor on their supply pins in the energy deck's copies of tx_driver and tx_top. The pre-drivers'
share is split between their shunt-gate and data chains by the channel currents of their PMOS, which
read up to a third over the supply current and serve only for that ratio. The plan allocates 2.5 mW
to the data chains, 3.0 mW to the shunt-gate chains, 1.0 mW to tx_balance and 1.0 mW to the line
decode, line multiplexers and segment selection. The nominal track shunts on s8 and s4 at setting
16, so only their shunt chains switch on each change between a transition and a non-transition bit
(the strong track, which tt took before, also shunts s2a and s1). The whole comes to 8.70 pJ/bit.

The driver's share splits further on the schematic at tt, setting 16, with 127 bits of PRBS7 on the
fixed codes. ``make driver-power`` on the inverter pre-drivers gives 1.016 mW for the segment
logic, against the 0.5 mW allocated to it, 2.077 mW for the pre-driver data chains (2.5 mW planned),
4.789 mW for the shunt-gate chains (3.0 mW planned) and 9.185 mW for the output stage, against
1.138, 2.463, 4.599 and 9.557 mW on the NAND and NOR pre-drivers (doc/sweeps.rst). These come
from the schematic, the fixed codes 25/20 on the nominal track and a longer pattern, and its chain
figures are sums of channel currents, so they hold the junction charge that the meters leave out.

The figure holds no current of tx_cal, whose replica is off in mission, and no power of
tx_digital, which is not part of tx_top. The project gives no power figure for tx_digital.

The channel
-----------

The lane was designed for the project's own model of the module's flex and package, not for a
channel of any standard, and no compliance with any standard is claimed. The model is a coupled
RLGC ladder of four sections for the victim pair between two aggressor pairs, with a sqrt(f) skin
branch and a dielectric branch in each section, and a lossless line for the rest of the delay. It
delays 300 ps at 1.25 GHz, about 40 mm of flex and package route, and its loss at 1.25 GHz is half
skin and half dielectric. channel/fit.py fits it and writes channel/channel.spice.

tests/test_channel.py gives an SDD21 of -6.00 dB and a far-end crosstalk of -26.0 dB from each
aggressor at 1.25 GHz, and 36 mV at the victim from a 1010 aggressor. Each end carries 200 fF of pad
and ESD capacitance on every pin, and the benches terminate the far end in a 100 ohm differential
receiver. The aggressors are bench sources with the driver's swing and edge, sending PRBS9 and
PRBS11 while the victim sends PRBS7.

.. image:: channel_loss.png

SDD21 of the victim and far-end crosstalk of each aggressor, from an ngspice .ac run of the channel
model by channel/plot.py.

IBIS-AMI model
--------------

Board teams get the transmitter as an IBIS buffer with an algorithmic model. ``make ami`` builds
the release folder build/ami, which holds three files side by side:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - File
     - Contents
   * - sst_tx.ibs
     - the buffer at setting 0: pull-up and pull-down I-V tables, rising and falling V-t tables into
       50 ohm to 0 V and to Vcc, ramps and C_comp, with typ, min and max from tt, slow and fast.
       It is written by sst_tx/ibis.py (``make ibis``) from tx_driver's block runs on the codes that
       zqcal finds on each corner's replica table, on the schematic with the extracted output stage.
   * - sst_tx.ami
     - the parameter tree. tx_setting (integer, 0 to 16, default 0) is the de-emphasis setting.
       Init_Returns_Impulse and GetWave_Exists are both True.
   * - sst_tx_ami.so
     - AMI_Init, AMI_GetWave and AMI_Close, compiled by g++ from ami/sst_tx_ami.cpp with the taps of
       ami/sst_tx_taps.txt. sst_tx/amiparams.py writes that file from the model bench at tt
       (``make ami-params``), and the build refuses a missing or malformed file with a message.

The buffer tables carry the full swing and the driver's own edges, so the algorithmic model only
adds the de-emphasis. A bit d(n) of +-1 leaves the pad as c0 d(n) + c1 d(n - 1), with the taps
normalised to the setting-0 swing (c0 - c1 = 1, so a transition bit has the full swing, and
c0 + c1 is the non-transition level Vs/Vt). The shunted and split segments switch through gates of
their own, later than the driving segments, so the post-cursor is applied (1 + delta) UI after the
main cursor. The delay delta of each setting is fitted to that setting's own pad step in the model
bench. AMI_Init applies the same filter to every row of the impulse matrix (the aggressors are
taken as the same transmitter at the same setting) and AMI_GetWave to the waveform, keeping its
history from one call to the next.

AMI_Init, AMI_GetWave and AMI_Close never let an exception reach the simulator. A bad input makes
the call return 0 with a message that starts "sst_tx_ami refused:". AMI_Init gives it through msg,
and AMI_GetWave, which has no msg argument, gives it through AMI_parameters_out and leaves the wave
as it was. The model refuses a sample interval that is not a positive time, a bit time outside
100 ps to 10 ns, a grid of more than 100,000 samples a UI or of less than one, a row_size or
wave_size that is not positive, and a negative aggressor count. The parameter string must be one
tree with the root sst_tx_ami and at most one (tx_setting N), N an integer from 0 to 16 (for example
"(sst_tx_ami (tx_setting 11))"). Any other key or root, a repeated key, unbalanced parentheses or
text after the tree are refused, and a tx_setting outside 0 to 16 gives "sst_tx_ami refused:
tx_setting N is out of range 0 to 16". A tree without tx_setting runs at the default setting 0.
tests/test_ami.py tries each of these through pyibis-ami and ctypes, and compares AMI_Init's
impulse with AMI_GetWave's output at every setting on 1, 2.5, 5 and 10 ps grids.

The library in build/ami is built on x86-64 Linux by g++ 12.4 against glibc 2.41. It needs symbol
versions up to GLIBC_2.14, GLIBCXX_3.4.21 and CXXABI_1.3.9 (objdump -T), so it loads on an x86-64
Linux host with glibc 2.14 or later and the libstdc++ of GCC 5.1 or later, and tests/test_ami.py
checks these versions on every build. It links libstdc++, libm, libgcc_s and libc dynamically.
Board teams on another platform, or with an older runtime, build the library from the committed
source with ``make ami``, which needs only g++ with C++17 and the parameter file
ami/sst_tx_taps.txt. A newer compiler or glibc can raise the versions that the library asks for.

The buffer figures at each corner, from one ``make ibis`` run on the schematic with the extracted
output stage (168 CPU s):

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes pu / pd
     - C_comp
     - Rise, 20 to 80% into 50 ohm
     - Fall, 20 to 80% into 50 ohm
     - High level into 50 ohm to 0 V
   * - tt (typ)
     - 26 / 21
     - 548.4 fF
     - 65.1 ps
     - 83.8 ps
     - 0.581 V
   * - slow (min)
     - 52 / 52
     - 505.8 fF
     - 71.1 ps
     - 117.3 ps
     - 0.548 V
   * - fast (max)
     - 8 / 8
     - 581.4 fF
     - 59.7 ps
     - 71.6 ps
     - 0.617 V

C_comp is the pad's susceptance at 1.25 GHz with the pad held at vdd/2, and it includes the 200 fF
of the pad. The drain capacitance sits behind the series resistors, so the figure falls with
frequency (532, 470 and 417 fF at 1, 2 and 3 GHz in a trial at tt). Each I-V table holds the whole
pad current of its state, and there are no clamp tables, because the ESD clamps are not modelled.
pyibis-ami reads the file without a warning. The official IBIS checker is not on this machine, so
it was not run. tests/test_ibis.py runs tx_driver's edges again at each corner and fails when
a ramp of the file lies more than 1% from the circuit's or a V-t column more than 5 mV from it
(``make ibis-check`` makes the same comparison). The I-V tables and C_comp are not compared.

The taps in ami/sst_tx_taps.txt at tt (model bench, own pad step of every setting, codes 26/21):

.. list-table::
   :header-rows: 1

   * - Setting
     - Level (dB)
     - c0
     - c1
     - Post-cursor delay (UI)
   * - 0
     - 0.00
     - 1.0000
     - 0.0000
     - 0.000
   * - 1
     - -0.29
     - 0.9836
     - -0.0164
     - 0.355
   * - 2
     - -0.59
     - 0.9674
     - -0.0326
     - 0.185
   * - 3
     - -0.90
     - 0.9509
     - -0.0491
     - 0.335
   * - 4
     - -1.21
     - 0.9352
     - -0.0648
     - 0.190
   * - 5
     - -1.54
     - 0.9186
     - -0.0814
     - 0.305
   * - 6
     - -1.89
     - 0.9023
     - -0.0977
     - 0.290
   * - 7
     - -2.25
     - 0.8858
     - -0.1142
     - 0.400
   * - 8
     - -2.62
     - 0.8699
     - -0.1301
     - 0.275
   * - 9
     - -3.02
     - 0.8534
     - -0.1466
     - 0.375
   * - 10
     - -3.40
     - 0.8382
     - -0.1618
     - 0.290
   * - 11
     - -3.83
     - 0.8217
     - -0.1783
     - 0.385
   * - 12
     - -4.27
     - 0.8058
     - -0.1942
     - 0.270
   * - 13
     - -4.75
     - 0.7892
     - -0.2108
     - 0.360
   * - 14
     - -5.22
     - 0.7743
     - -0.2257
     - 0.355
   * - 15
     - -5.75
     - 0.7579
     - -0.2421
     - 0.445
   * - 16
     - -6.31
     - 0.7419
     - -0.2581
     - 0.330

To run the model in pyibis-ami, load the library with ``pyibisami.ami.model.AMIModel``, give
``AMIModelInitializer`` the root name and tx_setting together with the channel's impulse response,
sample interval and bit time, and call ``initialize`` and then ``getWave``. sst_tx/ami.py wraps
these calls, for example:

.. code-block:: python

   from sst_tx import ami
   transmitter = ami.Transmitter("build/ami/sst_tx_ami.so", 10, impulse, 1e-12, 400e-12)
   equalised = transmitter.impulse()[0]                      # AMI_Init
   pad = transmitter.wave(ami.stimulus(bits, 400))           # AMI_GetWave

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane bench checks the model against the transistor lane at every corner (row ami_agreement,
within 20%). It writes the parameter file of the model at the corner, builds the library with
``make ami`` and runs it in pyibis-ami. The victim's bits of the lane run go through AMI_GetWave and
then through the analog impulse response, which is the model's setting-0 pad step through the
channel (the part that an IBIS simulator takes from the buffer's tables). The aggressors are the
bench's own sources, without de-emphasis, so their crosstalk for the same bits comes from the
model. Both eyes are measured on the same bits, and the error is the difference over the
transistors' eye height. The same stimulus through AMI_Init's impulse response differs from the
GetWave path by under 0.3 mV, which comes from the impulse record's end.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setting
     - Transistor eye
     - Model eye, same bits
     - AMI eye, same bits
     - AMI against transistors
   * - tt
     - 10
     - 504.5 mVppd
     - 504.4 mVppd
     - 487.0 mVppd
     - 3.5%
   * - slow
     - 11
     - 421.4 mVppd
     - 424.5 mVppd
     - 437.4 mVppd
     - 3.8%
   * - fast
     - 10
     - 553.9 mVppd
     - 549.3 mVppd
     - 524.6 mVppd
     - 5.3%

Each row is the lane bench of the whole run (140 bits compared, extracted output stage), with the
AMI model built from that corner's own taps. The AMI eye sits within 4.5% of the model's at every
corner, and the rest of its error is the model's own.

The model is linear, so it holds nothing of the driver's history. In a run of transitions the
shunted segments of the transistor driver sit with every gate off for part of each UI, and at slow a
one-bit run of non-transition bits reaches its level late, which the model takes from the isolated
bit's level at mid-UI. The
model takes no jitter parameter. The serializer's duty-cycle distortion enters through the
stimulus in the lane bench only.

Plots
-----

The channel's loss and crosstalk are plotted in The channel, above.

.. image:: eye_tt.png

The lane's eye at tt and setting 11 at the far-end pad, from the lane bench of the whole run
(extracted output stage, 140 bits compared).

.. image:: eye_slow.png

The lane's eye at slow and setting 12, from the lane bench of the whole run (140 bits compared).

.. image:: eye_fast.png

The lane's eye at fast and setting 10, from the lane bench of the whole run (140 bits compared).

.. image:: training_tt.png

The model's eye height at 1e-12 for every setting at the worst aggressor phase of each, from the
model's training in ``make model`` at tt (model bench on block runs of the extracted output stage,
the same figures as the model bench of the whole run). It is an estimate with 1.5 ps rms random
jitter and 1 mV rms noise, and the model picks setting 11.

.. image:: bathtub_tt.png

The model's error probability against sampling phase at setting 11 with the aggressors 0.4375 UI
late, from the same run and with the same estimate.

.. image:: layout_tx_outstage.png

tx_outstage, the txp half left of the axis and the txn half mirrored on the right, with the vmid
MIM squares in the middle, from ``make layout``.

What was not simulated
----------------------

- No long error run was made. A transient lane run compares 140 bits at each corner, and ngspice's
  devices are silent in transient. Every error rate at 1e-12 is a model estimate with 1.5 ps rms
  random jitter and 1 mV rms noise, which no transient run can confirm.
- Jitter from the supply was not simulated. Every bench holds each supply on its own DC source,
  so the supply ripple row measures the current drawn from vddtx and not what it does on a real
  supply network.
- ESD was not simulated. The 200 fF at each end of the channel stands for the pad and ESD
  capacitance, and no clamp device is in any bench.
- Wire resistance was not simulated. The extraction of tx_outstage is capacitance only, and every
  other block carries estimated wire capacitance only. Inside tx_outstage the TopMetal2 pad bus
  adds under 1 ohm to the s1 leg at the far end.
- The lane runs at each corner's own temperature (slow at 105 C, fast at -40 C), so the weak track
  was measured only in the block benches at slow and -40 C.
- Mismatch was run in the zcal bench, ten samples at tt and 25 C, and in the supply bench, three
  samples at tt and 25 C outside the whole run (``signoff sim signoff/sst_tx.toml supply --corner
  tt --samples 3``, 2.94 to 7.44%). At slow an offset of 12 mV
  would move each polarity's search by about ten codes against eleven spare codes, so a sample there
  can end in fail. That case has not been simulated.
- The routed tx_digital was timed by OpenSTA but not simulated with tx_top. The logic ran in
  Icarus, and the lane drives ser0 to ser7 from a register of the kit's flip-flops with the codes
  that zqcal found on the corner's replica table.
- tx_cal is not in the lane or the energy bench, so no run holds the calibration loop beside a
  switching driver.
- Only 2.5 Gb/s was simulated.

Rows not met
------------

Every row of the sst_tx specification is met in the whole run, and every listed fault is caught.

The plan's CPU budget of the block runs is not met: the lane's block runs and the model take 343
to 382 CPU s a corner against 300 s, made once for the model and lane benches together through the
run store, in the run of commit 163b731. The whole of CI took 13,776 CPU s in that run on eight
cores (40.3 minutes), over the 12,000 s that a 2-core machine allows (doc/ci_time.rst). No 2-core
run of this landing was made.

Design targets of the tests are listed misses, not rows of the sst_tx specification. In
tests/test_driver.py these are the pad edge at slow and fast, the overlap of a leg's pull-up and
pull-down at fast, the dead time at slow, the shunt turn-on and turn-off at slow, the line skew at
slow (Electrical characteristics), the segment logic power against its 0.5 mW allocation (Energy),
and the s8 shunt leg against its drive leg at ss, 1.14 V and -40 C, which exceeds 1.25 times and is
covered by the weak track that the shunt step picks. In tests/test_serializer.py they are the
line-multiplexer input settling at slow (0.238 UI against 0.5), the lines' sample margin at slow
(0.283 vdd against 0.3), the clock power (2.08 to 2.72 mW against 1.5) and the line decode and
multiplexer power at tt, slow and fast (1.12, 1.001 and 1.26 mW against 1.0), each from one
serializer run a corner of three words and a PRBS7 period (schematic).
