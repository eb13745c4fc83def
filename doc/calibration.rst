ZQ calibration
==============

The driver's pull-up and pull-down codes are trimmed against two external 600 ohm resistors, one
from zq_pu to vss and one from zq_pd to vdd. A replica of one s8 leg drives each pin, a clocked
comparator compares the pin with a tap of the copy's own supply, and zqcal in the RTL searches the
replica's own codes until the pin sits at the tap. 600 ohm is three times the 200 ohm of s8, so at
balance the pull-up copy, which hangs from vddtx, holds zq_pu at 3/4 vddtx, and the pull-down copy
holds zq_pd at vdd/4. The pull-up copy then drops vddtx/4 with its full gate drive, as a driving leg
does on a transition bit, and the pull-down copy drops vdd/4. The taps follow the same supplies, so
the balance holds with vdd and vddtx anywhere in their range, apart or equal. A third step compares a copy of
the s8 shunt leg with the two calibrated copies and picks the shunt track of the decode table.
zqcal copies both codes and the track to the driver on one clk_word edge after all three steps have
passed, so a recalibration while data runs never walks the live driver through trial codes, and the
codes never run on the old track's row.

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
       rep_en low turns both off. It also holds one copy of the s8 shunt leg between the two pins
       (below), which rep_shunt turns on together with both drive copies.
   * - tx_zqref
     - cells/tx_zqref.sch
     - two strings of four equal rhigh units of 2.5 kohm (4 um by 7.1 um), 120 uA each, one from
       vddtx to vss for the 3/4 vddtx tap and one from vdd to vss for the 1/4 vdd tap. Each tap
       sees 1.9 kohm and carries 2 pF of MIM, so the comparators' kickback settles within the low
       half of comp_clk. Two more rhigh networks, each with a resistor to vddtx, one to vdd and one
       to vss, make the weak and the strong bound of the shunt step (Shunt track step). In the
       shunt step, transmission gates put one of them on tap_hi in place of the 3/4 tap, as
       rep_bound selects.
   * - tx_comp
     - cells/tx_comp.sch
     - an NMOS-input StrongARM for the 3/4 vddtx step and a PMOS-input StrongARM for the 1/4 vdd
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
     - 0 for the pull-up step and the bound decisions of the shunt step, 1 for the pull-down step
       and the shunt step's two decisions on zq_pd against tap_lo
   * - rep_shunt
     - in
     - 1 for the shunt step: both drive copies and the shunt copy on, a bound on tap_hi
   * - rep_bound
     - in
     - in the shunt step, 0 puts the weak bound on tap_hi and 1 the strong bound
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
     - logic, comparators and the 1/4 vdd tap; replica legs and the 3/4 vddtx tap; ground

Operation
---------

zqcal runs the pull-up step and then the pull-down step. In each step it runs a 6-bit successive
approximation on the replica code and then walks one code at a time until the decision flips, once
with comp_swap low and once with it high, and keeps the centre of the two flip points. The offset of
the comparator moves the two flip points by equal amounts in opposite directions, so the centre
does not depend on it. A search that runs into either end of the code range raises fail. The shunt step follows (below),
and only when it has passed are the codes and the track copied.

At balance the pin moves by 0.19 vdd for a 100% change of the leg. One code is 0.6 to 1.7% of the
leg depending on the corner, that is 1.2 to 3.3 mV at the pin, against which the comparator offset
is cancelled by the swap rather than held small by size. The comparator inputs are still 4 um2 so
that a large offset does not use up the spare codes at the slow corner.

Shunt track step
----------------

The shunt legs have no trim. Their transmission gate sits near vdd/2, so it has only about vdd/2 of
gate drive, and the cold makes it weak while it makes the drive legs strong. Temperature therefore
moves the codes and the shunt legs' need in opposite directions, and the codes can't tell which row
of the decode table a setting needs. The decode table has three tracks instead (nominal, strong with
one row less, weak with one row more), and the shunt step measures which one the corner needs.

The step runs after the pull-down step, on the codes that the two searches found. Both drive copies
stay on, and the shunt copy is switched in between zq_pu and zq_pd. Each pin is then held by its
calibrated copy against its own 600 ohm reference, which looks like 3/4 vddtx (zq_pu) or vdd/4
(zq_pd) behind 150 ohm, and the shunt copy carries current from one to the other. Because both
copies are calibrated to the same 200 ohm, the bridge is symmetric, and the middle of the shunt copy
sits halfway between 3/4 vddtx and vdd/4 whatever its resistance, which is vdd/2 when the two
supplies are equal. With the shunt leg r times its drive leg, zq_pu sits at

    3/4 vddtx - (3/4 vddtx - 1/4 vdd) k,  with k = 0.75 / (1.5 + r)

which is 0.6 vdd at r = 1 with equal supplies and moves by about 7 mV for a change of 0.1 in r at
1.2 V. A bound for a given r is therefore (1 - k) 3/4 vddtx + k/4 vdd, a fixed mix of the two
supplies, and tx_zqref makes each bound as exactly that mix (below).

The shunt copy is the s8 transmission gate of tx_outstage (250 um NMOS and PMOS, 50 fingers each,
bodies on vss and vddtx) between two equal rppd halves. Together the halves have the width, the
length and the four contacts of the s8 series and shunt rppd, so the copy is the whole shunt leg
from pad to vmid. Splitting the resistor puts the gate in the middle of the bridge, at vdd/2 with
equal supplies, as it is against vmid. (In mission the txp gate sits just above vmid and the txn gate just below, so the
copy sits at their average.) Its gates are driven to vdd and vss by inverters on vdd, as the
pre-driver drives them, and the copy is off, with its gates the other way round, in every other
step. In the zcal bench at tt it carries 1.14 mA, and the two pins sit at 0.715 and 0.492 V, 3 mV
above a pair centred on vdd/2. A shunt leg carries about 0.75 mA on a non-transition bit of setting
16 (by hand), so the copy's gate drops about 1.5 times as much as in mission, while each drive copy
drops 0.4 vdd, near the 3/8 vdd of a driving leg on such a bit.

We chose the bridge over two other circuits, by hand and without simulating them. A stack of the
pull-up copy, the shunt copy and the pull-down copy between the rails puts the gate about 0.1 vdd
below vdd/2, where its NMOS gets 0.1 vdd more gate drive than in mission, and at ss, 1.14 V and
-40 C, where that NMOS is close to its threshold, this would hide much of the weakness that the step
has to find. A shunt copy against its own
vdd/2 node needs a buffer that sinks over 1 mA at vdd/2, which is a block of its own with its own
offset. The bridge takes vdd/2 from the symmetry of the two copies that the first two steps have
just calibrated, and its only new parts are the copy and two taps.

The NMOS comparator compares zq_pu with a bound on tap_hi, first the weak bound and then the strong
bound, each with comp_swap low and then high. A bound counts as crossed only when the decisions of
both polarities agree, so a pin within the comparator's offset of a bound leaves the track nominal.
zq_pu above the weak bound picks the weak track, below the strong bound the strong track, and
anything else the nominal one. This holds where the polarities split at both bounds as well, which
takes an offset of more than half the distance between the bounds (11 to 12 mV), and the step then
takes the nominal track.

Two results can't come from a working comparator and taps, and they fail the step. One is a pin
above the weak bound and below the strong bound at once, with both polarities agreeing. The other is
a split at both bounds that the comparator's offset can't explain. The pull-up step runs on the same
comparator, and an offset that splits both bounds puts its two flip points several codes apart. With
a positive offset the flip with comp_swap low lies below the one with comp_swap high, and in the
shunt step the decision with comp_swap low says above while the one with it high says below. zqcal
keeps the order of the two flip points where they lie at least two codes apart, and a split at both
bounds passes only in the direction that this order gives. In the logic bench, swapped bound taps
fail the first way, and a comparator stuck high through the step fails the second way, at no offset
and at -10 mV alike.

The two bounds can't tell an open shunt copy from a real track. An open copy leaves zq_pu where the
pull-up step put it, at 3/4 vddtx, which reads as the weak track. The step therefore ends with two
more decisions, on the PMOS comparator. zqcal raises rep_step, which selects that comparator's latch
on comp_out and leaves both drive copies and the shunt copy on, and compares zq_pd with tap_lo with
comp_swap low and then high. The bound select moves only tap_hi, so tap_lo is still the 1/4 vdd tap
of the pull-down step. Both decisions must say that zq_pd is above tap_lo, otherwise the step fails
with cal_fail, as on the other two failures, and the driver keeps its codes and track. A working
copy holds zq_pd 151 to 212 mV above tap_lo at the codes found on the four replica tables (0.13 to
0.17 vdd, table below), which no offset of the comparator comes near. An open copy leaves zq_pd at
the pull-down balance, that is within an LSB of tap_lo, where the two polarities can't both say above.
With no offset the pull-down step keeps the first code on the strong side of the tap, where zq_pd is
below it (0.6 to 1.7 mV on the four tables). With an offset the code kept can land one code on the
weak side, but then one polarity of the pull-down step saw zq_pd below its tap there, and the same
polarity says below again in the shunt step, because both run on the same comparator with the same
offset.

.. list-table::
   :header-rows: 1
   :widths: 18 16 22 22

   * - Table
     - Codes pu / pd
     - zq_pd (mV)
     - zq_pd above tap_lo (mV)
   * - tt
     - 26 / 21
     - 491.67
     - 191.67 (0.160 vdd)
   * - slow
     - 52 / 52
     - 454.21
     - 169.21 (0.148 vdd)
   * - fast
     - 8 / 8
     - 526.54
     - 211.54 (0.168 vdd)
   * - slow, -40 C
     - 42 / 27
     - 436.27
     - 151.26 (0.133 vdd)

These are the shunt rows of the replica tables at the codes that zqcal finds without offset
(schematic operating points of tx_replica and tx_zqref). With the open copy of the replica model,
zq_pd sits 0.59, 0.57, 1.33 and 1.71 mV below tap_lo on the same four tables.

The logic bench runs the replica model's open copy (zq_pu at the pull-up balance, zq_pd at the
pull-down balance) on all four tables with both comparators at 0 and at 8 mV either way, in a
bring-up and in a recalibration. In ``signoff sim signoff/sst_tx.toml logic`` on commit d7b5481 all
24 runs failed the step with cal_fail after exactly 192 cycles in it, without the time-out, with a
bring-up in the error state on the reset codes and a recalibration back in driver on with its codes
and track, and every other case of the bench passed as before (model: zqcal in Icarus against the
replica tables). The same bench on a copy of zqcal with the zq_pd check taken out failed those 24
runs and no other case, each open copy passing the step with cal_done set.

The step now takes six decisions, 192 clk_word cycles instead of 128, and a run 1217 cycles instead of
1153 (sst_tx.zqsearch on the four replica tables). The shunt step's own time-out in seq stays at 1024
cycles, which the step still fits five times over.

The loop of the zcal bench makes the two new decisions on transistors. At tt and -40 C
(``SST_TX_WORKERS=3 signoff sim signoff/sst_tx.toml zcal --corner tt --at temp=-40 --samples 0``,
schematic, on commit d7b5481) zq_pd sat at 489 to 491 mV against tap_lo at 299 mV while rep_step was
high in the shunt step, and the run ended with done on the same codes, track and impedances as on
the commit before. The loop took 0.20 us longer, the two decisions of two comp_clk periods each that
the bench takes with one comparison a decision:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24

   * - Figure
     - Before (45cbec3)
     - After (d7b5481)
   * - codes pu / pd, track
     - 23 / 15, nominal
     - 23 / 15, nominal
   * - zout_pu / zout_pd (ohm)
     - 49.226 / 49.489
     - 49.226 / 49.489
   * - zq_pu in the shunt step, weak, strong (mV)
     - 721.0, 734.1, 710.7
     - 721.0, 734.1, 710.7
   * - loop_us
     - 3.729
     - 3.934
   * - solver reruns
     - 0
     - 0
   * - CPU (s)
     - 148
     - 178

The CPU times were taken on a shared machine.

The check does not catch a shorted shunt copy. A short pulls both pins toward vdd/2 and reads as the
strong track, and with both copies calibrated to 200 ohm it leaves zq_pd at vdd/2 (by hand, not
simulated), which is above tap_lo in both polarities, so the step passes on the strong track. A
working copy holds zq_pd at 0.383 to 0.418 vdd at the codes found on the four tables (slow at
-40 C and fast), so the two could be told apart by a tap between about 0.42 and 0.5 vdd on the PMOS
comparator, which zq_pd must stay below, or by another comparison, for example zq_pu against a third
bound on tap_hi between vdd/2 and the strong track's lowest pin (0.587 vdd at fast and 105 C in the
track check). zq_pd at the track check's other points has not been looked at. Neither is built. A
copy that is only partly shorted moves both pins less and can read as a real strong track in any
of these schemes.

The bounds are 0.612 (weak) and 0.592 (strong) of the supply when vdd and vddtx are equal. They
were placed from the track check below. The weak bound sits about halfway between the highest
nominal point and the lowest weak point. The strong bound sits between the lowest tt point (105 C
and 1.14 V, zq_pu at 0.5932 vdd) and the highest fast point (-40 C, 0.5893 vdd), so every tt point
takes the nominal track and both fast points the strong one. Each bound is a node of tx_zqref with
rhigh to vddtx, to vdd and to vss, sized so that it moves with the two supplies as the bridge's
zq_pu does at the bound's shunt ratio (k = 0.277 weak, 0.316 strong):

.. list-table::
   :header-rows: 1
   :widths: 14 26 20 20 20

   * - Bound
     - Mix
     - To vddtx
     - To vdd
     - To vss
   * - weak
     - 0.543 vddtx + 0.069 vdd
     - 4.31 kohm (4 um by 12.42 um)
     - 33.8 kohm (2 um by 48.08 um)
     - 6.02 kohm (4 um by 17.4 um)
   * - strong
     - 0.513 vddtx + 0.079 vdd
     - 4.63 kohm (4 um by 13.36 um)
     - 30.1 kohm (2 um by 42.81 um)
     - 5.82 kohm (4 um by 16.84 um)

Each tap sees 2.3 to 2.4 kohm, as the 10 kohm dividers that the networks replaced did. The lengths
were fitted on operating points of the networks alone at tt and 25 C, with the 0.12 um end of each
rhigh, to within 0.02 mV of the earlier dividers at equal supplies and to the mix within 1e-4. The
vdd resistor is narrow to keep it short, and a 1% error in it moves its tap by 0.3 mV.

At the codes found, zq_pu sits above the strong bound by 10.5 mV at tt and -40 C, 4.3 mV at 25 C,
3.1 mV at 105 C, 6.6 mV at -40 C and 1.26 V and 1.2 mV at 105 C and 1.14 V, by 13.2 mV at slow and
105 C and 33.6 mV at slow and -40 C, and below it by 3.5 mV at fast and -40 C and 5.9 mV at fast and
105 C (track check).

Those margins are small against the comparator's offset, which reached 9.0 mV in the tt mismatch
samples of the zcal bench, where the strong bound itself moved by 8 mV (Results). An offset larger
than a pin's distance to a bound splits the two polarities there, and the step then takes the
nominal track. That is the wanted track at every tt point, but at fast and -40 C it would leave
setting 16 0.63 dB off. Mismatch at the fast corner has not been simulated on transistors.

The logic bench runs the step on the four replica tables with offsets of the NMOS comparator of
4, 8, 10 and 12 mV either way, and of half a millivolt either side of each bound's distance from the
pin at the codes found without offset. The PMOS comparator stays at 0 in these runs, so the pull-down
step never ends one. The table gives zq_pu against each bound at the codes found, as pin minus tap,
from ``signoff sim signoff/sst_tx.toml logic`` on the replica tables written with the bound
networks above (model: zqcal in Icarus against the replica tables, which are schematic operating
points of tx_replica and tx_zqref). Every run took the track of the rule above, and none failed the
shunt step. The bench sets some offsets from the margins, so these offsets moved with the bound taps
by 0.1 to 0.2 mV against the tables of the earlier 10 kohm dividers.

.. list-table::
   :header-rows: 1
   :widths: 14 30 12 15 15 14

   * - Table
     - Offsets (mV)
     - Codes pu / pd
     - Weak margin (mV)
     - Strong margin (mV)
     - Track
   * - tt
     - 0, 3.77, 4, 4.77, 8, 10, 12
     - 26 / 21
     - -19.22
     - +4.27
     - nominal
   * - tt
     - 18.72
     - 27 / 21
     - -16.29
     - +7.20
     - nominal
   * - tt
     - 19.72
     - 28 / 21
     - -13.46
     - +10.02
     - nominal
   * - slow
     - 0, 4, 8, 8.67, 9.67
     - 52 / 52
     - -9.17
     - +13.19
     - nominal
   * - slow
     - 10, 12
     - 53 / 52
     - -7.49
     - +14.87
     - nominal
   * - fast
     - 0, 2.96
     - 8 / 8
     - -28.04
     - -3.46
     - strong
   * - fast
     - 3.96, 4, 8, 10, 12
     - 8 / 8
     - -28.04
     - -3.46
     - nominal
   * - fast
     - 27.54, 28.54
     - 9 / 8
     - -22.93
     - +1.64
     - nominal
   * - slow, -40 C
     - 0, 4, 8, 10, 10.82
     - 42 / 27
     - +11.32
     - +33.67
     - weak
   * - slow, -40 C
     - 11.82, 12
     - 43 / 27
     - +13.43
     - +35.78
     - weak

Each offset ran with both signs, and both signs found the same codes. A large offset moves the
pull-up code up by one or two, because the centre of the two flip points is taken in codes and the
pull-up curve flattens toward the top. At tt with 18.81 and 19.81 mV and at fast with 27.44 and
28.54 mV the polarities split at both bounds, and the step took the nominal track. The fast table
keeps the strong track only while the offset stays below its 3.46 mV margin. The pull-up pin at code
63 sits 12.67 mV above its tap on the slow table and 23.88 mV on the slow table at -40 C, so 12.69
and 13.69 mV there and 33.17 and 34.17 mV at -40 C leave a flip point of the pull-up step outside the
code range. Those runs failed in the pull-up step as they must, with the driver left on its codes
and track. They are four of the bench's 50 calibration-fail cases.

The pull-down step has the same limit at the other end of its range, and it is the nearer one at
slow and 105 C. There the pull-down pin at code 63 sits only 11.74 mV below tap_lo, so an offset of
the PMOS comparator above that in one direction leaves a flip point of the pull-down step outside
the code range, and bring-up ends in the error state (STATUS 0x6022, codes 32/32). The logic bench
runs this case with both comparators at 12 mV on the slow table and expects the flagged failure.
It is a range limit of the replica legs and the driver's code at slow, not of the logic, and the
tt mismatch samples of the zcal bench measured offsets up to 12.6 mV, so a die at slow with such
an offset would not calibrate. A wider code range, or legs that reach the balance at slow with
more codes to spare, is not built. Mismatch at the slow corner has not been simulated on
transistors. Beyond about 9 mV of offset the codes also land 1.2 to 1.6 LSB off the balance (53/53
at slow against 51.4/51.5, pull-down 22 at tt against 20.8), because the centre of the flip points
is taken in codes and the curves flatten toward the top, so the bring-up checks of the bench that
ask for the codes within one LSB stay at 0 and 8 mV.

The bench also moves the slow table's strong bound back to its tap from before the track check placed
it (683265 uV, 0.599 vdd). The pin at 53 / 52 then sits 7.49 mV below the weak bound and 6.68 mV
above the strong one, so 10 mV of offset either way splits both, and the step took the nominal
track. The same bench with the earlier rule, which failed every split at both bounds, failed both
of these recalibrations and left the driver on 52 / 52, where the pin sat 9.36 mV below the weak
bound and 5.00 mV above the strong one on the tables of that time, and it failed the runs at tt and
fast that split both bounds as well.

Track check
-----------

``make track-check`` (sst_tx/trackcheck.py) runs every corner at -40 and 105 C, tt at 25 C, tt at
-40 C and 1.26 V and at 105 C and 1.14 V, and each corner at its own temperature with vdd and vddtx
at opposite ends of their range. At each point it runs the replica table at that temperature and
supply, the zqcal search on it in Icarus, and tx_driver held in the four data states
of setting 16 on each of the three tracks at the codes found, on the deemph bench's loads and hold
times. It also prints the s8 shunt-to-drive ratio on tx_driver.

Setting 16 needs the nominal track wherever the nominal track's worse polarity is within 0.33 dB of
-6.02 dB, and otherwise the track nearest -6.02 dB. The nominal track comes first even where another
track is a little nearer, because at setting 16 it shunts only s8 and s4, where the strong track also
shunts s2a and s1. It therefore draws less supply, and tx_balance's codes keep room below the top of
their range. The 0.33 dB is the 0.5 dB of deemph_error less 0.17 dB, by which isolated
non-transition bits read worse than the settled states on the strong track at tt and 105 C (0.47
against 0.30 dB, extracted output stage, deemph bench, as *sst_tx*, Results, gives them). It keeps
the nominal track away from slow at -40 C (0.42 dB off) and from fast (0.60 and 0.63 dB off). The
check fails a point where the step picks another track than the one needed, where even the nearest
track is more than 0.5 dB off, or where the picked track is.

Results from the schematic (tx_driver with the schematic of tx_outstage, tx_replica and tx_zqref,
estimated wire loads), by one run of ``make track-check`` with tx_zqref as above (964 CPU s on eight
workers). Levels are setting 16 in dB, high and low polarity. zq_pu is at the codes found, in mV,
against the weak and the strong bound.

.. list-table::
   :header-rows: 1
   :widths: 16 8 9 20 11 11 11 7 7

   * - Point
     - Codes pu / pd
     - s8 shunt / drive
     - zq_pu, weak, strong (mV)
     - Nominal
     - Strong
     - Weak
     - Needed
     - Picked
   * - tt, -40 C
     - 23 / 15
     - 1.033
     - 721.0, 734.0, 710.5
     - -6.24 / -6.24
     - -5.66 / -5.66
     - -6.86 / -6.86
     - nominal
     - nominal
   * - tt, 25 C
     - 26 / 21
     - 0.980
     - 714.8, 734.0, 710.5
     - -6.30 / -6.30
     - -5.75 / -5.75
     - -6.92 / -6.92
     - nominal
     - nominal
   * - tt, 105 C
     - 30 / 33
     - 0.955
     - 713.6, 734.0, 710.5
     - -6.30 / -6.30
     - -5.78 / -5.78
     - -6.90 / -6.90
     - nominal
     - nominal
   * - slow, -40 C
     - 42 / 27
     - 1.331
     - 708.7, 697.4, 675.1
     - -5.60 / -5.60
     - -5.01 / -5.01
     - -6.11 / -6.11
     - weak
     - weak
   * - slow, 105 C
     - 52 / 52
     - 1.122
     - 688.3, 697.4, 675.1
     - -5.91 / -5.91
     - -5.43 / -5.43
     - -6.44 / -6.44
     - nominal
     - nominal
   * - fast, -40 C
     - 8 / 8
     - 0.875
     - 742.5, 770.6, 746.0
     - -6.65 / -6.65
     - -6.02 / -6.02
     - -7.34 / -7.34
     - strong
     - strong
   * - fast, 105 C
     - 13 / 22
     - 0.851
     - 740.1, 770.6, 746.0
     - -6.62 / -6.62
     - -6.04 / -6.04
     - -7.29 / -7.29
     - strong
     - strong
   * - tt, -40 C, 1.26 V
     - 19 / 12
     - 0.983
     - 752.7, 770.7, 746.1
     - -6.35 / -6.34
     - -5.76 / -5.76
     - -6.97 / -6.97
     - nominal
     - nominal
   * - tt, 105 C, 1.14 V
     - 33 / 38
     - 0.969
     - 676.2, 697.3, 675.0
     - -6.26 / -6.26
     - -5.74 / -5.74
     - -6.85 / -6.85
     - nominal
     - nominal
   * - tt, 25 C, vdd 1.26 V, vddtx 1.14 V
     - 30 / 18
     - 0.935
     - 684.9, 705.6, 684.5
     - -6.36 / -6.36
     - -5.83 / -5.83
     - -6.98 / -6.98
     - strong
     - nominal
   * - tt, 25 C, vdd 1.14 V, vddtx 1.26 V
     - 23 / 25
     - 1.061
     - 748.6, 762.4, 736.6
     - -6.18 / -6.19
     - -5.61 / -5.61
     - -6.79 / -6.79
     - nominal
     - nominal
   * - slow, 105 C, vdd 1.26 V, vddtx 1.14 V
     - 52 / 41
     - 1.017
     - 691.0, 705.7, 684.5
     - -6.07 / -6.07
     - -5.60 / -5.60
     - -6.61 / -6.61
     - nominal
     - nominal
   * - slow, 105 C, vdd 1.14 V, vddtx 1.26 V
     - 42 / 52
     - 1.176
     - 757.6, 762.6, 736.7
     - -5.85 / -5.85
     - -5.35 / -5.35
     - -6.39 / -6.39
     - nominal
     - nominal
   * - fast, -40 C, vdd 1.26 V, vddtx 1.14 V
     - 13 / 8
     - 0.864
     - 679.4, 705.5, 684.4
     - -6.65 / -6.65
     - -6.04 / -6.04
     - -7.33 / -7.33
     - strong
     - strong
   * - fast, -40 C, vdd 1.14 V, vddtx 1.26 V
     - 8 / 12
     - 0.947
     - 740.5, 762.2, 736.5
     - -6.56 / -6.56
     - -5.91 / -5.91
     - -7.25 / -7.25
     - strong
     - nominal

With equal supplies the step picks the needed track at all nine points. The nominal track is
needed at all five tt points, 0.22 to 0.33 dB from -6.02 dB, although the strong track is 0.01 dB
nearer at 25 C, 0.04 dB at 105 C and 0.07 dB at -40 C and 1.26 V. The closest of them to the
tolerance is tt at -40 C and 1.26 V, 0.325 dB off.

With the supplies apart the step picks the needed track at four of the six points, and the check
fails the other two:

- At fast with vdd at 1.14 V and vddtx at 1.26 V the step picks the nominal track, 0.54 dB from
  -6.02 dB at setting 16, where the strong track is needed (0.11 dB). zq_pu sits 4.0 mV above the
  strong bound. The low vdd weakens the shunt gates, so s8 reads 0.947 against 0.875 with equal
  supplies, and the bridge reads it as the tt case does. The level at setting 16 stays near that of
  fast with equal supplies all the same, so the s8 ratio alone does not tell this point from tt.
- At tt with vdd at 1.26 V and vddtx at 1.14 V zq_pu sits 0.4 mV above the strong bound, and the
  step picks nominal, 0.344 dB from -6.02 dB, just outside the 0.33 dB tolerance that asks for the
  strong track. On transistors the zcal bench's loop at the same point took the strong track.

The table also shows that no strong bound made as a mix a vddtx + b vdd serves every point. The
fast point above needs it above 740.5 mV at vdd 1.14 V and vddtx 1.26 V, and the tt and slow points
at vdd 1.26 V and vddtx 1.14 V need it between 684.9 and 691.0 mV, so the two must add to more than
1425.4 mV. That sum is 2.4 (a + b), and the equal-supply points hold a + b between 0.5893 (fast at
-40 C) and 0.5932 (tt at 105 C and 1.14 V), so the sum is at most 1423.6 mV. A track step that does
not rest on s8's ratio alone is not built, so with vddtx above vdd at fast setting 16 runs 0.54 dB
from nominal. Earlier placements of the strong bound, and why no bound that is a fixed fraction of vdd put
each tt point on its nearest track, are in *Design failures* (sections "Strong bound from a hand
estimate took the wrong row at two tt points" and "tt at 105 C and 1.14 V still takes the strong
row").

The deemph bench at tt on the codes and track that zqcal finds on the replica table, which is now
the nominal track at both temperatures (schematic, ``signoff sim -j 1 signoff/sst_tx.toml deemph
--corner tt`` on commit 4e568ba):

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16

   * - Figure
     - -40 C
     - 105 C
     - Limit
   * - codes pu / pd, track
     - 23 / 15, nominal
     - 30 / 33, nominal
     -
   * - deemph_error (dB)
     - 0.226
     - 0.287
     - at most 0.5
   * - settled states alone (dB)
     - 0.226
     - 0.287
     -
   * - isolated non-transition bits alone (dB)
     - 0.154 (setting 1)
     - 0.171 (setting 15)
     -
   * - largest step (dB)
     - 0.584
     - 0.526
     - at most 1.0
   * - deepest setting (dB)
     - 6.246
     - 6.302
     - at least 5.5
   * - shallowest setting (dB)
     - 0.0005
     - 0.0000
     - -0.5 to 0.5
   * - CPU (s)
     - 752
     - 766
     -

On the nominal track the settled levels of settings 12 to 16 are 0.18 to 0.29 dB deeper than
nominal at 105 C (setting 16 at -6.30 dB), and an isolated bit reads 0.11 to 0.15 dB shallower than
its settled state, so it lands nearer nominal. deemph_error is therefore the settled error at both
temperatures. On the strong track the same bench had read 0.23 and 0.47 dB with the extracted
output stage (*sst_tx*, Results).

The fast corner keeps the strong track. The same bench at fast (schematic, ``signoff sim -j 1
signoff/sst_tx.toml deemph --corner fast`` on commit 4e568ba, 783 and 835 CPU s) found codes 8 / 8
and 13 / 22 on the strong track and read deemph_error at 0.297 and 0.331 dB (-40 and 105 C), both
from isolated bits of setting 5, with setting 16 at -6.03 and -6.05 dB.

Replica tables
--------------

``make replica-tables`` runs sst_tx/replica.py at tt, slow and fast and at slow at -40 C, and writes
tests/cases/replica_tt.txt, replica_slow.txt, replica_fast.txt and replica_cold.txt. Each is one
operating point of tx_replica and tx_zqref per code and step, with the reference resistors on the
pins. The first comment line names the generator, the corner, the temperature, the supply and the
source. The first data line holds the supply and the two taps, and each of the next 64 lines holds a
code and the zq_pu and zq_pd voltages at it. Then come the shunt step's rows. ``shunt W S`` gives the
weak and the strong bound, and each ``shunt PU PD VPU VPD`` line gives zq_pu and zq_pd in the shunt
step with the pull-up copy on code PU and the pull-down copy on code PD, for the 7 by 7 codes around
the two balances. All values are in microvolts. The logic bench and the code search read them as the replica's model. For
example, at tt the pull-up pin crosses the 900000 uV tap between codes 25 and 26.

The operating points run with KLU. With ngspice's default sparse solver, gmin stepping ended on a
false solution in 6 of the 2,034 operating points of the track check's nine points (schematic,
the check's own decks run again with each solver setting). The pin read 3 to 10 mV off, and in the two that were
looked at closely an rppd inner node was left at exactly 1, 0.25 or 0.125 V against its own end
resistance. A shunt row showed this as a pin that moved with the bound select, and a code row as a
step against the code's direction. With KLU every row of the nine points reads as with the plain
Newton pass to the printed 1 uV, and a shunt deck at tt and 25 C takes 14 CPU s as before. The
tables written with KLU for the 0.592 vdd strong bound differ from the earlier ones only in that
bound's tap.

The tables keep zq_pd of the shunt rows for the last two decisions of the shunt step. A row whose
zq_pd is missing, outside the supply or moves with the bound select by more than 1 mV is refused,
like a row of zq_pu. The tables are written with vdd and vddtx equal. The four in tests/cases were
written by ``make replica-tables`` with the bound networks of tx_zqref (46 CPU s in all,
schematic). Against the tables of the 10 kohm dividers before them, every code row, tap_hi, tap_lo
and every shunt row reads the same to the microvolt, and the bound taps moved by -0.21 to +0.11 mV.

The zcal bench
--------------

benches/zcal.py closes the loop on transistors. zqcal runs in Icarus inside ngspice through
d_cosim, and its outputs reach tx_cal through 1 kohm with 100 ps edges. benches/zcal_top.sv makes
clk_word and the reset and holds seq and zqcal, wired as in tx_digital, so the loop runs the
bring-up and ends when seq turns the driver on or zqcal fails. seq settles for two cycles in place of
1024 and keeps the replica off for 15 cycles in place of 16, so that zqcal starts on the same edge as
before and drv_en changes on a comp_clk edge, where the deck has a breakpoint. The bench prints
driver_on, which is 1 when the bring-up ended with the driver on.

After the loop it runs four operating points of the replica at the codes found and one code above
them (leg voltages and the LSB), a coarse and a fine staircase on both comparators with the replica
off (offset and what the swap leaves of it), and the two static states of tx_driver at the codes
found with each pad held through 50 ohm at vddtx/2, which puts the pads at 3/4 and 1/4 vddtx. It
prints the worse pad's impedance as zout_pu_ohm and zout_pd_ohm, the pull-up taken against vddtx.
vdd and vddtx are the corner's supply unless a row sets them apart, which the bench reads from
$SIGNOFF_VDDTX.

The loop runs the shunt step as well, and the bench prints the track that zqcal found as track
(0 nominal, 1 strong, 2 weak). Two more operating points at the codes found hold the shunt step
against each bound. From them it prints zq_pu (shunt_pin_v), the two bounds (bound_weak_v and
bound_strong_v) and the replica's own shunt-to-drive ratio (replica_shunt_to_drive), the shunt copy's
resistance from its gate current over the pull-up copy's resistance in the pull-up step. It also
prints shunt_to_drive, the ratio of the s8 shunt leg to its drive leg on tx_driver at the codes
found, from the same two held-pad states as the deemph bench.

Two choices keep a run at 150 to 200 CPU s on a shared machine. The bench runs zqcal with one
comparison a decision instead of the product's majority of three, because a transient has no noise
and three equal comparisons give what one gives. clk_word is made in the Verilog, because an analog
clock source forced ngspice to take about 30 time points in every clk_word period. Where ngspice
stops on a time step too small while a comparator regenerates, or Icarus reports a time reversal,
the bench runs the same deck again with the other integration method and then with a tighter charge
tolerance, and prints the count as solver_retries.

The loop and the comparators' offset staircases are independent, so they run side by side, each in
a forked worker with its own folder. The leg points, the pad impedance and the two s8 states at the
codes found then run side by side as well. The figures are those of the runs in turn: the twelve
points at tt (two temperatures and ten mismatch samples, `signoff sim signoff/sst_tx.toml zcal
--corner tt`, schematic) gave the same worst pad impedances, codes, tracks, offset of the NMOS
comparator, s8 shunt-to-drive ratios and loop times as the clean-clone run of commit 5f38dc3, which
were the figures compared.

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
mismatch had less than 0.001 mV of offset and 0.05 to 0.59 mV left after the swap. In those runs
four loops needed a solver rerun (tt at -40 C, slow at 105 C, fast at 105 C after a time reversal in
the Icarus shim, and mismatch sample 5), and each passed on the second setting. The loop deck now
has a breakpoint on every comp_clk edge, and the runs at slow (both temperatures and ten mismatch
samples) needed no rerun (*Design failures*, Loop of the zcal bench stopped by a time reversal at
slow and 105 C). The CPU times were taken while other
runs shared the machine. The same tt run took 91 s on a quiet machine before the latch pairs were
enlarged.

With vdd and vddtx at opposite ends of their range, each corner at its own temperature (schematic,
``signoff sim signoff/sst_tx.toml zcal --corner tt,slow,fast --samples 0``, the rows
zout_pu_vddtx_low to driver_on_vddtx_high), every bring-up ended with the driver on:

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 14 14 14 12

   * - Corner
     - vdd (V)
     - vddtx (V)
     - Codes pu / pd
     - Pull-up (ohm)
     - Pull-down (ohm)
     - Track
     - CPU (s)
   * - tt
     - 1.26
     - 1.14
     - 30 / 18
     - 49.7
     - 49.4
     - strong
     - 103
   * - tt
     - 1.14
     - 1.26
     - 23 / 25
     - 49.6
     - 50.0
     - nominal
     - 101
   * - slow
     - 1.26
     - 1.14
     - 52 / 42
     - 50.7
     - 50.1
     - nominal
     - 96
   * - slow
     - 1.14
     - 1.26
     - 42 / 52
     - 50.5
     - 51.0
     - nominal
     - 87
   * - fast
     - 1.26
     - 1.14
     - 13 / 8
     - 48.4
     - 48.4
     - strong
     - 94
   * - fast
     - 1.14
     - 1.26
     - 8 / 12
     - 48.4
     - 49.5
     - nominal
     - 93

tap_hi sat at 0.750 vddtx and tap_lo at 0.250 vdd in every run. The pull-up code follows vddtx and
the pull-down code vdd: a low vddtx asks for more pull-up fingers, and a low vdd, which lowers the
pull-down's gate drive, for more pull-down fingers. At fast with vdd at 1.14 V and vddtx at 1.26 V
the track is nominal, where the track check needs the strong track (Track check).

The equal-supply runs of the same command found the codes and tracks of the shunt-step table below
at every corner and temperature but one, with the same impedances to the milliohm at tt and -40 C
(49.226 and 49.489 ohm). At tt and 105 C the loop kept pull-down code 34 in place of 33 (49.8 ohm
against 50.1 ohm). There zq_pd sits 0.15 mV below tap_lo at code 33 and 1.87 mV below it at 34, and
the comparator's swap leaves 0.25 to 0.27 mV of offset in both runs, so the last code decision rests
on less than the residual. tap_lo read 300.005 and 300.006 mV in the two runs.

The shunt step in the closed loop, from the schematic, by benches/zcal.py with the bounds above
(replica's reading is replica_shunt_to_drive). The tt rows are from ``signoff sim -j 1
signoff/sst_tx.toml zcal --corner tt`` on commit 4e568ba, and the slow and fast rows from a run with
the earlier strong bound of 0.599 vdd, whose weak bound and codes are the same:

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 12 22 14 16

   * - Corner
     - Temp (C)
     - Codes pu / pd
     - Track
     - zq_pu, weak, strong (mV)
     - s8 shunt / drive
     - Replica's reading
   * - tt
     - -40
     - 23 / 15
     - nominal
     - 721.0, 734.1, 710.7
     - 1.033
     - 1.042
   * - tt
     - 105
     - 30 / 33
     - nominal
     - 713.6, 734.1, 710.7
     - 0.955
     - 0.957
   * - slow
     - -40
     - 42 / 27
     - weak
     - 708.7, 697.6, 683.3
     - 1.331
     - 1.507
   * - fast
     - -40
     - 8 / 8
     - strong
     - 742.5, 770.5, 754.6
     - 0.875
     - 0.877

Every run ended with done and without fail, on the same codes and track as the Icarus search on the
replica table, and each loop took 3.73 us. The replica reads the shunt leg weaker than tx_driver's s8
at slow and -40 C, most likely because its gate drops about twice as much as on a non-transition bit
(this has not been checked on its own). The reading only has to order the points, which it does
there. At tt the two points took 225 and 206 CPU s with the pull-up and pull-down impedances at
49.2 and 49.5 ohm (-40 C) and 49.7 and 50.1 ohm (105 C), within 0.4 ohm of the rows above. The
impedance rows above were run before the shunt step existed.

Ten mismatch samples at tt and 25 C (the fixed seeds 1 to 10 of the kit's mismatch models), from the
same run of the zcal bench at tt, ``signoff sim signoff/sst_tx.toml zcal --corner tt --samples 10``
(98 to 123 CPU s a sample, schematic):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Lowest
     - Highest
     - Limit
   * - pull-up impedance, worse pad (ohm)
     - 48.8
     - 50.2
     - 45 to 55
   * - pull-down impedance, worse pad (ohm)
     - 48.7
     - 50.4
     - 45 to 55
   * - codes pu / pd
     - 25 / 20
     - 28 / 24
     -
   * - offset of the 3/4 vddtx comparator (mV)
     - -9.0
     - 5.2
     -
   * - offset of the 1/4 vdd comparator (mV)
     - -5.8
     - 12.6
     -
   * - left after the swap, either comparator (mV)
     - -0.44
     - 0.23
     -
   * - strong bound (mV)
     - 705.8
     - 712.6
     -
   * - zq_pu in the shunt step above the strong bound (mV)
     - -1.3
     - 10.7
     -

Nine samples took the nominal track and sample 8 the strong one. In sample 8 zq_pu sat 1.3 mV below
the strong bound with an offset of -1.9 mV on the 3/4 vddtx comparator, so both polarities read
below, and the strong track is 0.01 dB nearer -6.02 dB than the nominal one at tt (Track check). In
sample 9 zq_pu sat 0.9 mV above the strong bound with an offset of 2.1 mV, so the two polarities
split and the step kept the nominal track, as it would have with no offset. The strong bound moves
by 7 mV across the samples, and together with the comparator's offset this is larger than the 3.5
and 5.9 mV by which the fast points sit below the bound (Shunt track step). tx_comp is unchanged,
but the comparators' offsets of the same seeds differ from those of the runs before tx_zqref got its
bound networks (-5.0 to 8.9 mV and -8.4 to 8.7 mV then), so a seed's draws depend on every device
of the deck.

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
