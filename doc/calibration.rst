ZQ calibration
==============

The driver's pull-up and pull-down codes are trimmed against two external 600 ohm resistors, one
from zq_pu to vss and one from zq_pd to vdd. A replica of one s8 leg drives each pin, a clocked
comparator compares the pin with a tap of vdd, and zqcal in the RTL searches the replica's own codes
until the pin sits at the tap. 600 ohm is three times the 200 ohm of s8, so at balance the pull-up
copy holds zq_pu at 3/4 vdd and the pull-down copy holds zq_pd at vdd/4. Each copy then drops vdd/4
with its full gate drive, as a driving leg does on a transition bit. zqcal copies both codes to the
driver on one clk_word edge after both steps have passed, so a recalibration while data runs never
walks the live driver through trial codes.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 26 56

   * - Block
     - File
     - Contents
   * - tx_replica
     - cells/tx_replica.sch
     - one copy of the s8 pull-up path and one of its pull-down path of tx_outstage: the same base
       and binary fingers and the same 4 um rppd, on vddtx. The finger gates come from vdd, a NAND a
       bit for the pull-up and an inverted code bit and a NOR a bit for the pull-down, as in the
       pre-driver. rep_step low turns the pull-up copy on, rep_step high the pull-down copy, and
       rep_en low turns both off.
   * - tx_zqref
     - cells/tx_zqref.sch
     - four equal rhigh units of 2.5 kohm (4 um by 7.1 um) from vdd to vss, 120 uA. The taps at
       3/4 and 1/4 vdd see 1.9 kohm and carry 2 pF of MIM each, so the comparators' kickback
       settles within the low half of comp_clk.
   * - tx_comp
     - cells/tx_comp.sch
     - an NMOS-input StrongARM for the 3/4 vdd step and a PMOS-input StrongARM for the 1/4 vdd
       step, each with transmission-gate input swap, 400 fF hold capacitors on both inputs, an
       inverter on each output and an SR latch. comp_out carries the latch of the step that
       rep_step selects.
   * - tx_cal
     - spice/tx_cal.spice
     - the three leaves with estimated wire loads on the pins and taps

tx_cal ports, in order:

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Port
     - Direction
     - Function
   * - rep_en
     - in
     - replica on; low in mission
   * - rep_step
     - in
     - 0 for the pull-up step, 1 for the pull-down step
   * - comp_swap
     - in
     - swaps the comparator inputs, which inverts the decision and the sign of the offset
   * - rep_pu0 .. rep_pu5, rep_pd0 .. rep_pd5
     - in
     - the replica's own codes; more code turns more fingers on
   * - comp_clk
     - in
     - comparator clock from zqcal, clk_word / 8; the comparators evaluate while it is high
   * - comp_out
     - out
     - 1 when the stepped pin is above its tap, with comp_swap low
   * - zq_pu, zq_pd
     - inout
     - the reference pins, 600 ohm to vss and 600 ohm to vdd on the board
   * - vdd, vddtx, vss
     - supply
     - logic and comparators, replica legs, ground

Operation
---------

zqcal runs the pull-up step and then the pull-down step. In each step it runs a 6-bit successive
approximation on the replica code and then walks one code at a time until the decision flips, once
with comp_swap low and once with it high, and keeps the centre of the two flip points. The offset of
the comparator moves the two flip points by equal amounts in opposite directions, so the centre
does not depend on it. A search that runs into either end of the code range raises fail.

At balance the pin moves by 0.19 vdd for a 100% change of the leg. One code is 0.6 to 1.7% of the
leg depending on the corner, that is 1.2 to 3.3 mV at the pin, against which the comparator offset
is cancelled by the swap rather than held small by size. The comparator inputs are still 4 um2 so
that a large offset does not use up the spare codes at the slow corner.

Replica tables
--------------

``make replica-tables`` runs sst_tx/replica.py at tt, slow and fast and writes
tests/cases/replica_tt.txt, replica_slow.txt and replica_fast.txt. Each is one operating point of
tx_replica and tx_zqref per code and step, with the reference resistors on the pins. The first
comment line names the generator, the corner and the source. The first data line holds the supply
and the two taps, and each of the next 64 lines holds a code and the zq_pu and zq_pd voltages at it,
all in microvolts. The logic bench and the code search read them as the replica's model. For
example, at tt the pull-up pin crosses the 900000 uV tap between codes 25 and 26.

The zcal bench
--------------

benches/zcal.py closes the loop on transistors. zqcal runs in Icarus inside ngspice through
d_cosim (benches/zcal_top.sv makes clk_word, the reset and one start pulse), and its outputs reach
tx_cal through 1 kohm with 100 ps edges. After the loop it runs four operating points of the
replica at the codes found and one code above them (leg voltages and the LSB), a coarse and a fine
staircase on both comparators with the replica off (offset and what the swap leaves of it), and the
two static states of tx_driver at the codes found with each pad held through 50 ohm at vdd/2, which
puts the pads at 3/4 and 1/4 vdd. It prints the worse pad's impedance as zout_pu_ohm and
zout_pd_ohm.

Two choices keep a run at 150 to 200 CPU s on a shared machine. The bench runs zqcal with one
comparison a decision instead of the product's majority of three, because a transient has no noise
and three equal comparisons give what one gives. clk_word is made in the Verilog, because an analog
clock source forced ngspice to take about 30 time points in every clk_word period. Where ngspice
stops on a time step too small while a comparator regenerates, or Icarus reports a time reversal,
the bench runs the same deck again with the other integration method and then with a tighter charge
tolerance, and prints the count as solver_retries.

Every deck of a run instantiates tx_cal first and alone, so that a mismatch sample draws the same
devices in the loop, the leg points and the offset staircases. In mismatch samples 3 and 4 the taps
of the loop and of the leg points agreed within 0.1 mV, while they sat up to 7 mV from nominal.

Results
-------

All figures below are from the schematic (junction areas from the kit's models, estimated wire
loads) in ngspice 45, with zqcal from rtl/zqcal.sv, by benches/zcal.py.

Each row is one run of the zcal bench. The impedance is the worse pad of the two, and the LSB is the
change of the replica leg from the code found to the next code.

.. list-table::
   :header-rows: 1
   :widths: 14 8 10 12 12 14 12 10

   * - Corner
     - Temp (C)
     - Codes pu / pd
     - Pull-up (ohm)
     - Pull-down (ohm)
     - Spare codes pu / pd, below and above
     - LSB pu / pd (%)
     - CPU (s)
   * - tt
     - 25
     - 26 / 21
     - 49.7
     - 49.8
     - 26, 37 / 21, 42
     - 0.97 / 1.05
     - 159
   * - tt
     - -40
     - 22 / 15
     - 49.6
     - 49.5
     - 22, 41 / 15, 48
     - 1.05 / 1.34
     - 215
   * - tt
     - 105
     - 30 / 34
     - 49.7
     - 49.8
     - 30, 33 / 34, 29
     - 0.88 / 0.74
     - 149
   * - slow
     - 105
     - 52 / 52
     - 50.7
     - 50.7
     - 52, 11 / 52, 11
     - 0.57 / 0.54
     - 158
   * - slow
     - -40
     - 42 / 27
     - 50.3
     - 50.1
     - 42, 21 / 27, 36
     - 0.67 / 0.93
     - 155
   * - fast
     - -40
     - 8 / 8
     - 48.4
     - 48.7
     - 8, 55 / 8, 55
     - 1.62 / 1.74
     - 148
   * - fast
     - 105
     - 13 / 23
     - 48.6
     - 49.0
     - 13, 50 / 23, 40
     - 1.40 / 0.98
     - 283

Every run ended with done and without fail. At the codes found each pin sat within 2.6 mV of its
tap, about one LSB. In 32 of the 34 steps it sat on the side of the stronger leg (zq_pu above
tap_hi, zq_pd below tap_lo), by 0.1 to 2.6 mV, so the centre that zqcal keeps mostly rounds toward
the stronger code. The two others were 0.1 and 0.3 mV on the weak side. The comparators without
mismatch had less than 0.001 mV of offset and 0.05 to 0.59 mV left after the swap. Four runs needed
a solver rerun (tt at -40 C, slow at 105 C, fast at 105 C after a time reversal in the Icarus shim,
and mismatch sample 5), and each passed on the second setting. The CPU times were taken while other
runs shared the machine. The same tt run took 91 s on a quiet machine before the latch pairs were
enlarged.

Ten mismatch samples at tt and 25 C (the fixed seeds 1 to 10 of the kit's mismatch models):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Lowest
     - Highest
     - Limit
   * - pull-up impedance, worse pad (ohm)
     - 48.8
     - 51.2
     - 45 to 55
   * - pull-down impedance, worse pad (ohm)
     - 49.0
     - 50.3
     - 45 to 55
   * - codes pu / pd
     - 23 / 20
     - 29 / 23
     -
   * - offset of the 3/4 vdd comparator (mV)
     - -6.2
     - 6.2
     -
   * - offset of the 1/4 vdd comparator (mV)
     - -11.8
     - 6.2
     -
   * - left after the swap, either comparator (mV)
     - -0.69
     - 0.28
     -

The offsets are larger than the 4 um2 input pairs alone would give, so most of them come from the
regeneration and the reset devices. The swap takes them down to less than a third of an LSB. At the
slow corner an offset of 12 mV would move each polarity's search by about ten codes, against eleven
spare codes at the top, so a sample at the slow corner with such an offset can end in fail. This
has not been simulated, because the mismatch rows run at tt.

Drift after one calibration
---------------------------

``make zcal-drift`` calibrates at tt at -40 C and at 25 C and measures the pads at 105 C with the
codes found. The pull-down drifts the most.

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

A calibration at -40 C used at 105 C leaves the pull-down 17% high, outside the 50 ohm +-10% of
the specification, and one at 25 C leaves it 10% high, at the limit. A recalibration must therefore
follow a large change of die temperature, as the datasheet has to state.
