Design failures
===============

Each entry is a failure met while designing sst_tx, with its cause and the fix that was made.

Channel crosstalk too large with reactive coupling
--------------------------------------------------

Plain reactive coupling gave about 49 mV at the victim for a 1010 aggressor at -26 dB of crosstalk,
because crosstalk rises with frequency and the aggressor's harmonics add. Every capacitance of the
ladder, the coupling ones too, now sits in the same lossy dielectric, and the inductive coupling is
fitted so that the 1010 aggressor gives 36 mV.

Non-passive capacitance matrix in a short ladder
------------------------------------------------

With 100 to 150 ps of delay in the ladder the victim's capacitance to ground came out negative. The
ladder now carries 200 ps, the whole capacitance matrix is dispersive, and the high-frequency
permittivity has a floor of 0.2 of its 1.25 GHz value.

Loss split skewed by switching a loss off
-----------------------------------------

Zeroing the skin or dielectric resistors moved the line's impedance, so the loss split read wrong.
Switching a loss off now keeps that mechanism's reactance at 1.25 GHz.

Skin ladder off the sqrt(f) shape
---------------------------------

A skin branch with fixed corner frequencies missed the sqrt(f) shape by 13 to 50%. Four stages with
fitted corners now stay within 2.4% in the real part.

Divider output pulsed during reset
----------------------------------

ck2 pulsed while rst_n was low, because one slave input of tx_div2 came from a master node that the
reset does not force. That input is now driven from the forced node through an inverter.

4:2 stage late at the slow corner
---------------------------------

The 4:2 output settled only about 70 ps inside the half-UI rule at slow, because every tx_mux2 had a
60 fF output taper and the divider a three-stage output. The mux outputs are now small, dm and dp
get their own driver (tx_serbuf), and the divider output is one stage.

Slow asynchronous reset of the dividers
---------------------------------------

A stopped divider took about 700 ps to reset, because weak keepers had to pull heavily loaded slave
nodes. Reset devices now act on the slave nodes directly, and the synchroniser flip-flops got the
same fix.

Retimed input of the dp mux late at slow
----------------------------------------

b_retimed settled only 0.528 UI before its select at slow, because a weak re-latch drove the select,
the dp latch and the route. The re-latch was upsized.

Pattern-dependent edges on dm
-----------------------------

dm edges moved by about 10 ps with the data pattern, because floating stack nodes in a
clocked-inverter select kept charge from earlier bits. The select is now a transmission gate, sized
for equal rise and fall with matched drivers on both inputs.

Crowbar in NOR3 segment logic
-----------------------------

A first tx_segctl built from NOR3 gates delivered the pull-down request about 50 ps after the
pull-up release, which gave some 40 ps of crowbar in the output stage. The segment logic now forms
the data functions once and picks them with a static mode multiplexer ahead of phase splitters.

Slow pass-gate selector
-----------------------

A pass-gate selector tree in tx_segctl had about 400 ps of latency and timed dm and dp unequally.
It was replaced by the static mode multiplexer above.

Shunt gate half on
------------------

The complement of the shunt select was wired to the select itself, so the shunt transmission gate
was half on. The complement net was corrected.

Net names clashing with code ports
----------------------------------

Inner nets pu4, pd4, pu1 and pd1 of tx_driver shorted segment requests to the impedance code ports of
the same names. The inner nets are now named c<segment>_*.

Dead time and slow edges from the pre-driver skew
-------------------------------------------------

A pre-driver taper skewed to 0.6 gave 90 to 140 ps of dead time and a 145 ps edge. The skew is now
0.8.

Edge too slow with a two-inverter stagger
-----------------------------------------

Delaying s15 and s1 by two inverters gave an 80 to 97 ps edge. They now take one inverter from the
complementary output, and the edge is 69 to 72 ps at tt.

Trim range short at the slow corner
-----------------------------------

The slow corner needed codes 58 and 59, leaving too few spare codes. The binary finger units were
made 8% larger.

Aggressors at half their swing
------------------------------

The first lane deck drove each aggressor side with a quarter of the swing, so the aggressors carried
half of the victim's swing. The lane now calibrates its aggressor sources in a channel-only run so
that their pad swing and edge equal the driver's, and the stand-in test checks the aggressor's pad
swing against the victim's.

Stale bits from reset on dm
---------------------------

A run of ones left in the serializer by reset reached dm ahead of the first word and was taken for
data. The lane's timing run now takes the first bit as the last rising edge after at least five low
UI.

Eye sampled at the edge of a flat top
-------------------------------------

On an eye with a flat top the best phase was taken at the first of the tied phases, at the edge of
the plateau. The middle of the tied phases is now taken.


Logic outputs unknown after the first reset
-------------------------------------------

The first bring-up of the logic bench had every output of tx_digital unknown. The bench declared
por_n low from time zero, so the asynchronous resets never saw a falling edge and no flip-flop was
reset. The benches now start por_n unknown and drive it low, as a power-up does, and the reset test
checks every output both in reset with the clocks stopped and after release.

Combinational loop in the PRBS generator
----------------------------------------

Yosys reported a logic loop through the feedback bit of prbs_gen, which kept its old value in the
fixed-word mode where the shift loop does not run. The bit now gets a default before the loop.

Checker locked on a dead input
------------------------------

A self-synchronising checker fed all zeros predicts zeros from its own all-zero register and finds
no error, so a dead loopback would have locked and counted nothing. prbs_chk now locks only with a
register that is not all zeros, and the logic bench holds the loopback at zero and checks that the
checker stays unlocked.
Isolated bits lost on the shared data lines
-------------------------------------------

The first static segment logic drove each output inverter straight from the shared lines of
tx_segdata through its mux gate. At setting 0 the data line carried twelve selected mux nodes and
their inverters, its edges took most of a UI, the isolated bits of the test pattern never reached
the pads and the pad edge came 1.1 ns after dm. Each mux now feeds a small inverter ahead of the
output inverter, and the function gates were made larger. The data line still moved isolated edges
by 36 to 43 ps at tt, so its inverters were enlarged again, to 3.0/6.0 um. The test pattern now
shows about 2 ps of data-dependent shift at tt and 18 ps at slow (schematic, the setting 0
transient of tests/test_driver.py).

Shunt of s8 on while its leg still drove
----------------------------------------

At setting 16 the shunt gate of s8 overlapped its pull-down by 15 ps at tt. sh and shb each carry two
pre-driver shunt inputs and the longer route to both pads, and they arrived late. Once they were
sized for that load they turned on too early, and the overlap was 20 to 40 ps. The sh and shb
outputs are now sized for their load, and their first inverter delays only the turn-on edge. The
overlap is 0 ps at tt, slow and fast (tests/test_driver.py).

Pad edge outside its window at slow and fast
--------------------------------------------

The stagger of s15 and s1 is one inverter delay, which moves with the corner about as much as the
edges themselves. Sized for 66 ps at tt, the edge is 98 ps at slow (110 ps before) and 48 ps at
fast. This is not fixed. Both corners are listed misses in tests/test_driver.py.

ZQ comparator decided on the kickback
-------------------------------------

The first tx_comp had no capacitance of its own on the comparator inputs. When comp_clk rose, the
input pair kicked both gates by about 80 mV through the swap switches, and the two sides recovered
at different rates, because the pin side has 230 fF behind 150 ohm and the tap side 2 pF behind
several kilohm. The NMOS comparator then decided 1 at every input from -10 to +10 mV. Each
comparator input now has 400 fF of MIM capacitance after its switch, equal on both sides, so the
kick in the decision window is common mode whatever drives the pins.

ZQ comparator remembered its last decision
------------------------------------------

With the SR latch driven straight from the StrongARM outputs, the load on each output depended on
the state the latch held, because one NAND input sat over a conducting stack and the other over an
open one. Decisions near balance alternated from cycle to cycle and moved with the simulator's time
step. An inverter now buffers each StrongARM output, so both outputs see the same load in every
state, and the latch follows the inverters.

Replica table rows split by solver notes
----------------------------------------

The first replica table run printed its rows into the ngspice log, where notes on gmin stepping
from stderr could land in the middle of a row, and codes went missing at the slow corner. The rows
are now echoed into a file of their own, and a table with any code missing is refused.

Comparator offset run missed its fine window under mismatch
-----------------------------------------------------------

The offset run sets its staircases against the nominal taps and measures against the actual ones.
In a mismatch sample the 1/4 vdd tap sat 2 mV from nominal, so the fine staircase around the coarse
threshold ended short of it and every decision was equal. The fine pass is now moved by the tap's
distance from nominal that the coarse pass saw.

Comparator offset of 10 mV under mismatch
-----------------------------------------

With 4 um by 0.26 um input and latch devices, mismatch samples at tt gave comparator offsets of -10
and -9 mV. Swap averaging cancels them to a few tenths of a millivolt, but at the slow corner one
code moves the pin by only 1.2 mV, so such an offset shifts each polarity's search by about eight
codes against eleven spare codes. The input pairs and the cross-coupled pairs are now 4 um2 each at
0.5 um length. This did not bring the offset down: the ten samples still reach -11.8 mV, so most of
it comes from elsewhere in the comparator (the reset devices are the next suspects), and the swap
remains what holds the impedance. A slow-corner mismatch run of the zcal bench has not been made.

Solver stops while a comparator regenerates
-------------------------------------------

In some mismatch samples ngspice stopped with a time step too small just after a comp_clk edge, with
either integration method, and named a static node of the replica logic. The same deck passes with
the other method or with a tighter charge tolerance. The zcal bench reruns such a deck with the
other method and then with chgtol=1e-16, and prints the count of reruns (solver_retries).

Analog time stepped past the RTL's events
-----------------------------------------

With clk_word made in the Verilog and a 5 ns maximum step, the zcal loop stopped with a time step
too small at the first comp_clk edge after 1.68 us. The maximum step of the loop is now half a
clk_word period (3.2 ns).

Icarus shim refused a time reversal
-----------------------------------

At fast and 105 C the zcal loop stopped with a time reversal in the Icarus shim: ngspice rejected a
step after Icarus had already run to its end, and the shim can't go back. The same deck passed with
gear integration. The bench now treats this like a step too small and reruns the deck with the
next solver setting.
Driver levels by operating point took over ten minutes
------------------------------------------------------

The model's pad levels were first taken as one .op a state under KLU, 68 states at tt. In the
shunt and split states tx_driver's operating point fell into gmin stepping, at 10 to 25 s a point,
and the levels cost 650 CPU s. KLU made these points slower still. The levels now come from one deck
without KLU and with source stepping, with only positive bits and one transition level for every
setting, 17 points in 98 s at tt.

Aggressors 0.3 UI away from the chosen phase
--------------------------------------------

The lane placed its aggressors from the driver's delay at setting 0, but tx_driver reaches the pads
about 100 ps sooner at setting 9 (656 ps against 755 ps from dm at tt). Aggressors asked for at
0.5 UI landed 0.8 UI after the victim's edges. The lane now makes a step run at its own setting
before the deck is written, and it measures the phase it got on the pads.

Pad step cut before the channel's reflections
---------------------------------------------

The model's pad step ended three UI after dm, only about 0.45 ns after the pads moved, so the
reflection that returns from the far end 0.6 ns later was left out and the model's eye read 6%
high at tt. The step now runs until the next dm edge.
Operating points of tx_driver too slow for the block benches
------------------------------------------------------------

Every operating point of tx_driver went through gmin stepping, because the first Newton step met a
singular matrix at the inner nodes of segments that were off. That cost 400 to 600 iterations, about
9 s a state, and would have made the de-emphasis bench take 15 minutes a corner. sst_tx/drivestate.py
now holds the states in turn in one transient from a single operating point, which costs about a
third as much, and reads each level at the end of its hold.

Static levels read before vmid settled
--------------------------------------

The first transient of the de-emphasis states read non-transition levels that still drifted by up to
3.6 mV at the end of a 2 ns hold. vmid had to move to a new balance through the few shunt legs of the
shallow settings, against its MIM decoupling. The bench now holds the first non-transition state of
every setting for 12 ns, and every read checks that the pads moved less than 2 mV over the last 30%
of the hold.

Supply ripple over 10% on the driver with static enables
--------------------------------------------------------

The supply bench at tt gives 12.7% at -40 C and 11.5% at 105 C (schematic, setting 16, 127 bits of
PRBS7). A transition after a non-transition bit draws 2.49 pC from vddtx and a non-transition bit
after another one 2.85 pC, about 7% either side of the 2.67 pC mean. The decode table balances the
two kinds of bit for a switching charge of 0.16, which was measured on the first driver, and the
switching charge of the new driver has not been measured. Moving the bit windows against the pad
crossing does not bring the figure under 10% at -40 C (10.6% at the best phase). No fix has been
made yet.

De-emphasis short at the slow corner at -40 C
---------------------------------------------

The deemph bench at slow and -40 C (schematic, codes 43 and 27 found nearest 50 ohm) gives setting
16 at -5.66 and -5.41 dB for the two polarities, against -6.02 dB nominal. The s8 shunt leg is
1.35 times its drive leg there, because the shunt gates near vdd/2 get little gate drive in the
cold. This is the case of the design review's shunt-gate finding. Neither of its fixes (a boosted
gate drive or a shunt trim) is built. The decode's weak track of the next entry covers the case.

De-emphasis off nominal at fast and at slow in the cold
-------------------------------------------------------

The shunt legs (a transmission gate near vdd/2 and their own rppd) are outside calibration, while
the drive legs are trimmed to 50 ohm. At fast the shunt legs are stronger than the drive legs they
stand for and at slow and -40 C weaker, so the neutral share of every setting acted about 7% larger
than k/32 at fast and 5% smaller at slow and -40 C. With the single decode table the deemph bench gave an error
of 1.16 dB at fast and -40 C and 0.90 dB at fast and 105 C, a step of 1.06 dB at fast and -40 C,
and setting 16 at 5.41 dB at slow and -40 C. Setting 16 also split s4 up against s2a and s2b
down. s4 is trimmed and the s2 segments are not, so the two polarities of setting 16 parted: -6.96
and -5.83 dB at fast and -40 C, -5.68 and -5.41 dB at slow and -40 C. These two figures come from
a survey of the static levels of every buildable row, held in turn in one transient of
sst_tx/drivestate.py on the schematic at the codes of the zcal bench. The survey script is not
committed. The same survey showed that rows which split only s2a against s2b, or shunt, give the
same level on both polarities to 0.02 dB, and that their deviation from nominal scales with the
setting at each point, so a shift of one row corrects it.

The fix is in the decode, and the output stage is unchanged. Split pairs are now only s2a against
s2b, which changes setting 16 to s8 and s4 shunt with the s2 pair split. deemph_decode reads the
driver's calibrated codes and picks a track of the table. Because the codes tell the corner and
temperature apart, no extra replica is needed.

.. list-table::
   :header-rows: 1

   * - track
     - picked when
     - rows
   * - strong
     - pull-up code under 18 (only at fast)
     - one row less from setting 5 up, 15/32 at setting 16
   * - weak
     - pull-up code at least 11 above the pull-down code (only at slow in the cold)
     - one row more from setting 6 up, 17/32 at setting 16
   * - nominal
     - any other codes
     - k/32 at setting k

The zcal bench found 8/8 and 13/23 at fast, 22/15 and 30/34 at tt, and 42/27 and 52/52 at slow
(-40 and 105 C), so every bound is at least four codes from the nearest of them.

Attempt 1, kept: the tracked decode above. Runs are `signoff sim signoff/sst_tx.toml deemph
--corner CORNER --at temp=T` on the schematic, one point a run, with the codes the bench finds.

.. list-table::
   :header-rows: 1

   * - point
     - codes (pu/pd), track
     - error
     - step
     - deepest
     - shallowest
     - CPU
   * - tt, -40 C
     - 21/14, nominal
     - 0.28 dB
     - 0.60 dB
     - 6.30 dB
     - 0.00 dB
     - 458 s
   * - tt, 105 C
     - 29/33, nominal
     - 0.30 dB
     - 0.53 dB
     - 6.31 dB
     - 0.00 dB
     - 409 s
   * - slow, -40 C
     - 43/27, weak
     - 0.18 dB
     - 0.59 dB
     - 6.09 dB
     - 0.00 dB
     - 482 s
   * - slow, 105 C
     - 55/55, nominal
     - 0.18 dB
     - 0.58 dB
     - 5.85 dB
     - 0.00 dB
     - 396 s
   * - fast, -40 C
     - 6/6, strong
     - 0.24 dB
     - 0.62 dB
     - 6.12 dB
     - 0.00 dB
     - 439 s
   * - fast, 105 C
     - 11/21, strong
     - 0.16 dB
     - 0.59 dB
     - 6.10 dB
     - 0.00 dB
     - 387 s

The two polarities now agree within 0.01 dB at every setting of every point.

The tracks move the supply ripple, which is still missed everywhere. The supply bench (schematic,
setting 16, 127 bits of PRBS7, `signoff sim signoff/sst_tx.toml supply --corner CORNER --at temp=T`,
codes as in the table above) gives the figures below. Class charges are transition after
transition, transition after non-transition, non-transition after transition and non-transition
after non-transition.

.. list-table::
   :header-rows: 1

   * - point
     - ripple, single table
     - ripple, tracked decode
     - class charges, tracked decode (pC)
   * - tt, -40 C
     - 15.1%
     - 10.95%
     - 2.55, 2.28, 2.35, 2.32
   * - tt, 105 C
     - 14.7%
     - 11.43%
     - 2.57, 2.26, 2.38, 2.35
   * - slow, -40 C
     - 22.1%
     - 15.69%
     - 1.83, 1.76, 2.06, 2.04
   * - slow, 105 C
     - 18.8%
     - 15.21%
     - 1.92, 1.83, 2.22, 2.15
   * - fast, -40 C
     - 13.3%
     - 23.46%
     - 2.73, 2.48, 1.91, 1.90
   * - fast, 105 C
     - 13.6%
     - 23.65%
     - 2.76, 2.48, 1.94, 1.94

Fast is worse because the strong track's setting 16 is 15/32 neutral, and no buildable row of that
weight has a split pair (the s2a/s2b pair with s8 and s4 is 16/32, with s8 and s1 13/32). With no
split current its non-transition bits draw 0.78 of the DC current of a full-swing bit. Every 16/32
row with a split pair misses deemph_error at fast and -40 C in the survey: the s2a/s2b row reads
-6.65 dB on both polarities, s4 against s2a and s2b -6.96 and -5.83 dB, s8 against s4, s2a and s2b
-6.43 and -5.26 dB. So at fast no row meets the de-emphasis error and balances the supply at
setting 16, and the decode keeps the de-emphasis rows.

The lane bench (`signoff sim signoff/sst_tx.toml lane --corner CORNER`, schematic, 140 bits) was
run again at every corner with the tracked decode. tt and slow stay on the nominal track, whose rows
below setting 16 are unchanged, and gave the same figures as before (512.4 and 342.9 mVppd, model
agreement 6.4% and 18.5%). At fast the model now picks setting 10, which on the strong track is the
row that setting 9 had, and the eye (600.6 mVppd, 0.859 UI) and the model agreement (7.7%) are the
same. The runs cost 549, 501 and 687 CPU s.

The energy bench at tt (schematic, 32 bits, codes 25/20) gives 7.32 pJ/bit against 6.75 pJ/bit with
the single table, inside the 11 pJ/bit row. The driver logic and pre-drivers take 9.90 mW instead
of 7.52 mW. We expect most of it is s4's shunt-gate chain, which now switches with the bit type
as s8's does, but make driver-power was not rerun to split it. The output stage takes 7.02 mW
instead of 7.94 mW.

Supply ripple row: decode-table attempts
----------------------------------------

All runs are benches/supply.py on the schematic at tt, setting 16, 127 bits of PRBS7, with the
codes that the bench finds. On the current driver the row reads 15.1% at -40 C (codes 21 and 14),
with class charges of 2.66, 2.41, 2.77 and 2.84 pC (transition after transition, transition after
non-transition, non-transition after transition, non-transition after non-transition). The class
means alone would give 9.6%. The rest comes from polarity. A non-transition 1 draws 2.92 pC and a
non-transition 0 only 2.62 to 2.75 pC, because the s4 split-up half and the s2a and s2b split-down
halves are not equal in conductance. The static states at -40 C show it directly: 7.37 mA from
vddtx and +285 mV at the pads for a non-transition 1, 6.95 mA and -310 mV for a non-transition 0,
against 6.04 mA on transition bits.

.. list-table::
   :header-rows: 1

   * - attempt
     - ripple at -40 C
     - ripple at 105 C
     - class charges at -40 C (pC)
   * - table as is (s8 shunt, s4 split-up, s2a and s2b split-down)
     - 15.1%
     - 14.7%
     - 2.66, 2.41, 2.77, 2.84
   * - s8 and s4 shunt, s2a split-up, s2b split-down (split fraction 1/8)
     - 10.95%
     - 11.43%
     - 2.55, 2.28, 2.35, 2.32

The second row draws the same DC current on every bit to within 3% (5.88 mA on non-transition
bits), and its pads sit at +/-290 mV on either polarity, which is -6.31 dB against the 599.5 mV of
a transition bit in the static states at -40 C. benches/deemph.py was not run on it. At 105 C
(codes 29 and 33) the class charges were 2.69, 2.42, 2.82 and 2.88 pC with the table as is, and
2.57, 2.26, 2.38 and 2.35 pC with the second row.

We also measured q again on the current driver, through the rule's own run at setting 0 (tt,
27 C, codes 25 and 20). Transition bits drew 2.87 pC and non-transition bits 2.33 pC, so q is
0.23 instead of 0.16. With that q the rule picks the same row for every setting, so the table
stays as it is.

What is left does not depend on the row. A transition after a transition draws about 0.27 pC more
than one after a non-transition bit, because its pads swing from the full level and not from the
de-emphasized one. Any bit followed by a transition also draws 0.1 to 0.2 pC less than one
followed by a non-transition bit. The vddtx current dips 50 to 100 ps before the next pad crossing,
ahead of the next window, so that dip is charged to the earlier bit. We did not trace the dip to a
device. Only a timing change in the segment logic or the pre-drivers that moves it within 50 ps of
the crossing can remove this part, and none was tried. The row stays missed and the table is
unchanged.

Supply ripple row: segment timing attempt
-----------------------------------------

We traced the dip with a 10 ns run of the supply bench's own deck at tt and -40 C (codes 21 and 14),
saving the pull-up current of every segment and the shared lines. It comes from tx_segdata. rise and
fall are NOR gates and rise_b and fall_b NAND gates, and their stacks were 3.2 um PMOS and 1.4 um
NMOS. The edge of each line that goes through its stack crossed 272 to 299 ps after dm against 205
to 216 ps for data, and took 205 to 290 ps from 10 to 90%. The other edge came with data. s8, s2a,
s2b and s4 take these lines, so their pull-ups turned on 49 to 87 ps after the pad crossing. On a
transition after a transition the txp pull-ups of s8, s2a and s2b turned off 131 to 136 ps ahead of
the crossing, s15 64 ps ahead, and the txn pull-ups turned on only 25 to 39 ps ahead. That gap is
the dip, and most of it lies before the bit's window opens.

The stacks are now 7 um (PMOS of rise and fall) and 3 um (NMOS of rise_b and fall_b). With that step
alone the s8 pull-down turned on while its shunt was still on (see the next entry), so the trans and
trans_b stacks were widened as well (4 um PMOS, 2 um NMOS). Every line now crosses 239 to 259 ps
after dm against 222 to 235 ps for data. The segments on the shared lines turn on within 5 ps of the
pad crossing, and on a transition after a transition their txp pull-ups turn off 91 to 98 ps ahead
of it instead of 131 to 136 ps. The rest of that lead is the break-before-make of the pre-drivers.

.. list-table::
   :header-rows: 1

   * - driver
     - ripple at tt, -40 C
     - ripple at slow, -40 C
     - class charges at tt, -40 C (pC)
   * - before (as in the decode-table attempts)
     - 15.1%
     - 22.1%
     - 2.66, 2.41, 2.77, 2.84
   * - rise, fall, rise_b and fall_b stacks widened
     - 10.76%
     - not run
     - 2.77, 2.54, 2.68, 2.83
   * - trans and trans_b stacks widened too (kept)
     - 9.72%
     - 14.07%
     - 2.77, 2.60, 2.65, 2.79

All rows are `signoff sim signoff/sst_tx.toml supply` on the schematic, setting 16, 127 bits of
PRBS7, with the codes the bench found (21 and 14 at tt, 43 and 27 at slow). The class charges are in
the order of the decode-table attempts. At slow and -40 C they are 2.55, 2.41, 2.32 and 2.57 pC (not
recorded before the change). The row is met at tt and -40 C and missed at slow and -40 C. The other
corners and 105 C have not been run on this driver, so the row stays missed.

Shunt state of the deemph bench not settled in the cold
-------------------------------------------------------

At slow and -40 C the deemph bench stopped on its s8 shunt state, whose pad still moved 3 mV late
in its 3 ns hold. With only s8 shunting, vmid charges through the weak cold gate. That state is now
held as long as the settings' first shunt states (12 ns).

Shunt node of the driver test lost in the redraw
------------------------------------------------

The shunt-to-drive check probed the shunt node of s8 by its old name, which the hand-drawn output
stage no longer carries, and ngspice refused the vector at every corner. The test now takes the
node from the drain of the s8 shunt NMOS in tx_outstage's netlist.

Known resistor warnings shown
-----------------------------

The runner kept the kit's vmax warnings apart by their bare text, but ngspice prints them behind the
OSDI instance that raised them, so every one of them was shown. The instance prefix is now taken off
before the text is compared.

Model fault patch out of date
-----------------------------

The planted s15 fault was cut against an earlier tx_driver.spice, and its hunk no longer applied
after the segment logic's comments moved. It was cut again against the present file.

Model optimistic at the slow corner
-----------------------------------

At slow the model's eye on the lane's own 140 bits was 443.5 mVppd against 337.0 mVppd on the
transistors, 31.6% over the 20% limit, while tt and fast agreed within 6% (schematic,
``signoff sim signoff/sst_tx.toml lane --corner slow``, setting 11, aggressors at 0.4375 UI). The
model built every setting from the setting-0 pad step and the taps of the setting's settled levels,
so it took the shunted segments to switch exactly with the driving ones.

They do not. A transient of tx_driver alone into the channel at slow (schematic, setting 11, codes
52/52, the bench sources of sst_tx.drivestate, 64 bits of PRBS7 on dm with dp one UI behind) shows
that s15's pull-up request (c15_pu) rises 566 to 575 ps after dm, while that of the shunted s8
(c8_pu) rises at 703 to 706 ps and falls again at 888 to 947 ps. It is high for 183 to 242 ps of
the 400 ps UI on each transition bit. The same run at tt (codes 26/21) gives 80 ps of lag and 287
to 330 ps of width. The cause is in the segment logic and is described in the next note. On that
run's 50 compared bits the far-end eye is 473.5 mVppd, and the tap model gives 553.8 mVppd (+16.9%).
At tt the same comparison gives 637.5 mVppd against 591.6 mVppd (-7.2%).

The model now takes the chosen setting's own pad step, run into the channel with the same edges as
the setting-0 step, in place of its taps. The narrow and late pulses of the shunted segments are
then in the symbol response. Training still compares the settings on the setting-0 step, and the
lane reuses the own step to place its aggressors. The attempts at the row so far:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model against transistors
     - Run
   * - tap model (before)
     - 443.5 against 337.0 mVppd, 31.6%
     - lane bench at slow, schematic
   * - own step of setting 11, aggressor phase kept at 0.4375 UI
     - 407.9 against 337.0 mVppd, 21.0%
     - the same run's waveforms, model recomputed
   * - as above, with the aggressors' own pad edge taken from the lane in place of the victim's step
     - 411.8 against 337.0 mVppd, 22.2%
     - the same run's waveforms, model recomputed
   * - own step of setting 11 (the present model)
     - 406.2 against 342.9 mVppd, 18.5%
     - lane bench at slow, schematic, aggressors at 0.5 UI

The aggressors' edge shape is not the cause, since taking their real edge changes the figure by
1.2 points. On the driver-alone run the own step gives 509.2 mVppd against 473.5 mVppd (+7.5%), and
even a least-squares symbol response fitted to that run's own pads gives 495.3 mVppd (+4.6%). What is
left is nonlinear. In a run of transitions the shunted segments sit with pull-up, pull-down and shunt
all off for about half of every UI, which no sum of symbol responses can follow. The row is met at
slow with 1.5 points to spare, and the margin comes back only when the segment logic is fixed.

Model fault stopped the model bench
-----------------------------------

With s15's data inputs swapped, s15 pulls against the other five segments and the pads swing only
about 2/32 of their level. In the faults run the model bench at slow stopped on its step run,
because the glitch of the late s15 edge still rang by more than 2% of that small swing ahead of the
next edge, so no eye was printed and the fault was not counted as caught. The step run's check is
kept, because a step that has not settled would scale the whole model wrong. A second fault with
s8's data inputs swapped was added, which moved the row with the tap model (194.9 mVppd at slow
against 200) and with the own step (172.1 mVppd). Once the shared segment lines were widened and the
step run held dm for 8 UI, the s15 fault's step settled at every corner and the row failed there
(35.0 mVppd at slow), while the s8 fault left 206.3 mVppd at slow. The s8 fault now stays as a
listed miss.

Aggressor calibration stalled on a fast pad edge
------------------------------------------------

With the s8 fault at fast the victim's pad edge was 43.9 ps, and the calibration source came out at
43.4 ps on the pad for a 43.9 ps source edge, faster than the source. The quadrature update then saw
no slowing and gave back the same ramp on every run, so the model bench stopped after its three
runs. A pad edge that comes out faster than the source now scales the ramp by the edge error, and
from the second run on the ramp is taken from the secant of the last two runs.

Lane operating point lost without gmin stepping
-----------------------------------------------

To save CPU, the lane and front decks were run with ``.option gminsteps=0 noopiter``, because an
``op`` of the tt lane deck took 43 CPU s under gmin stepping and 13 s under source stepping. In
the lane deck's transient at tt, source stepping then failed and ngspice's transient op stopped on
a timestep too small at ckin_p, so the lane gave no figures. An ``op`` of the same circuit had
converged, so a DC test of an option is no proof for the transient's operating point. The lane and
front decks keep KLU's gmin stepping. Only the driver's step and delay decks go without it. Their
operating point converged by source stepping under Sparse in a 4 ps transient at slow and fast
(settings 0, 11 and 9) and in the lane bench at tt.

Shunted segments switch late and briefly at slow
------------------------------------------------

A segment in shunt mode takes its pull-up from the shared rise line of tx_segdata and its pull-down
from the fall line, through the pass-gate selector of tx_segctl. At slow the rise line rises about
390 ps after dm through its two series PMOS, against 300 to 310 ps for the data line, and it falls
273 to 276 ps after dp. The selector and the inverters behind it add about 310 ps to the rising edge
and 210 ps to the falling one. The shunted segments therefore drive for about half a UI, about
130 ps after the driving segments, and the transition level of every setting that shunts is short
(driver-alone transient at slow described in the note above). This is what narrows the model's
agreement at slow.

Not fixed yet. The rising and falling delays of the rise and fall gates and of the selector path
should be equal at ss, 105 C and 1.14 V, for example by making each function line an inverter driven
from a NAND or NOR, and by sizing the selector's output inverters for equal edges. The shunted
segments' gates should then land within about 20 ps of the driving segments' at every corner.

The gate part is now done by wider stacks in tx_segdata (Shared lines short of full swing at the
slow corner). The selector path of tx_segctl is unchanged.

Shunt of s8 on while its pull-down turned on
--------------------------------------------

After the rise, fall, rise_b and fall_b stacks were widened, tests/test_driver.py gave 15.4, 14.8
and 16.4 ps of s8 overlap at tt, slow and fast, each time between the pull-down and the shunt at the
start of a transition after a non-transition bit. The legs now turned on with the other lines, about
50 ps sooner than before, but the shunt still turned off on the slow stacked edges of trans (rising)
and trans_b (falling). Their stacks were widened to 4 um PMOS and 2 um NMOS, and the overlap is 0, 0
and 2.8 ps (setting 16, schematic).

Shared lines short of full swing at the slow corner
---------------------------------------------------

At slow (ss, 1.14 V, 105 C) a 10 ns run of the supply deck, with the tt codes because the lines do
not depend on them, showed that the stacked edges of rise and rise_b never finished within a bit. An
isolated pulse of rise reached 0.89 V and one of rise_b fell only to 0.20 V, so the segments on
these lines switched at times that depended on the bits before. This is data-dependent timing of the
driver itself, which the model does not carry. With the wider stacks every line reaches its rail in
each bit at slow. The edges that go through one device of a parallel pair are still slow there:
rise_b rises in 273 to 470 ps from 10 to 90% and fall_b in 198 to 400 ps, against 90 to 118 ps for
data and data_b. They come on a non-transition bit after a transition. In the same run at setting 16
the pull-up request of s8 (c8_pu) now stays high for 352 to 438 ps of each transition bit, rising 50
to 57 ps after that of s15 (c15_pu) and falling 29 to 33 ps ahead of it. Before the change it never
crossed half the supply in that run.

The lane at slow (`signoff sim signoff/sst_tx.toml lane --corner slow`, schematic, own-step model,
setting 11, aggressors at 0.5 UI, with the 8 UI step run of Own step of the lane not settled at
slow) gave 0 errors in 140 bits, an eye of 470.2 mVppd and 0.832 UI, and a model eye of 463.4 mVppd
on the same bits, 1.5% from the transistors, at 505 CPU s. The model's estimate at 1e-12 is 318
mVppd and 0.739 UI (1.5 ps rms random jitter, 1 mV rms noise). The own-step runs before the change
gave 342.9 mVppd, 0.766 UI and 18.5% at 660 CPU s, so the slow lines were most of the model's
optimism at slow (Model optimistic at the slow corner). The lane at tt and fast has not been run on
this driver.

Segment logic power over its allocation
---------------------------------------

make driver-power (tt, setting 16, 127 bits of PRBS7) gave 1.256 mW for the segment logic before the
stacks were widened and 1.341 mW after, against 0.5 mW allocated to the six segment cells. The same
run gives 3.307 mW for the pre-driver data chains and 2.656 mW for the shunt-gate chains (3.27 and
3.24 mW before), so the vdd side of the driver draws 0.47 mW less in all. A 40-bit run of a copy of the
deck that gives each instance its own zero-volt ammeter split the 1.246 mW of that
run into tx_segdata 0.559 mW, the s8 cell 0.219 mW, s4 0.104 mW, s2a and s2b 0.072 mW each, s15
0.055 mW with 0.072 mW in its tx_seglate, and s1 0.055 mW with 0.040 mW in its tx_seglate. The wider
stacks raise tx_segdata to 0.624 mW in the same run (first step only).

Most of this is fixed by the load and not by the gates. Every line and route toggles 0.504 times a
bit on PRBS7, so the wire-load estimates of tx_driver alone (eight 10 fF shared lines, 8 fF routes
and 15 fF for sh and shb) take 0.29 mW at setting 16, computed from those toggles at 1.2 V and 2.5
Gb/s. The tx_seglate of s15 does nothing but drive the four s15 pre-driver inputs and their routes,
and it takes 0.072 mW. Within 0.5 mW, everything but the wires would have to fit in 0.21 mW, less
than a quarter of the 0.97 mW it took before the change. Sizing can't reach that, and no sizing
change for power was made. The allocation needs fewer routed nets (s15 only drives, so its pu and
pdb carry the same request, as do its pd and pub), shorter routes from a floorplan, or smaller
pre-driver inputs. None of these was tried at the time.

With the tracked decode, setting 16 shunts s4 as well as s8, and make driver-power gave 1.449 mW for
the segment logic, 3.113 mW for the pre-driver data chains, 4.255 mW for the shunt-gate chains and
7.414 mW for the output stage. The logic was then sized to its loads from the pre-driver back
(Segment logic, Segment cells). The tx_predrv_trim inputs are a quarter smaller, the output
inverters are sized for the smaller pins, the transmission gates on the data, rise and fall lines
are 0.15/0.3 um, and the line gates and rails of tx_segdata follow the lighter lines. make
driver-power now gives 1.116, 3.023, 4.174 and 7.293 mW for the same four parts. A 24-bit run of
the same deck with an ammeter for each instance put tx_segdata at 0.396 mW, s8 and s4 at 0.164 mW
each, s2a and s2b at 0.051 mW each, s15 at 0.023 mW with 0.052 mW in its tx_seglate and s1 at
0.037 mW with 0.032 mW in its tx_seglate, 0.970 mW in all. Before the sizing the same run gave
1.253 mW, of which tx_segdata took 0.560 mW and s8 and s4 0.194 mW each.

This is still more than twice the allocation. Of what is left, about 0.29 mW goes into the
wire-load estimates and about 0.16 mW into the tx_predrv_trim inputs of s15, s8 and s4. The output
inverters of s8 and s4 work at fanout 4 into 42 fF on sh and shb, so each of these two cells draws
most of its power in its own outputs. The rest is spread thinly over the rails and line gates of
tx_segdata and the mux nodes. Smaller pre-driver inputs cost pre-driver delay, about 10 ps a stage
for each step of fanout, and the pre-drivers were held to about the same delay. Within the present
structure, reaching 0.5 mW would take fewer routed nets or shorter routes from a floorplan, and
smaller trimmed pre-drivers for s8 and s4, whose fingers are about a half and a fifth of those of
s15 that tx_predrv_trim is sized for.

s8 and s4 then got pre-drivers of their own, tx_predrv_trim8 and tx_predrv_trim4, scaled to their
fingers and shunt gates, and the s15 pre-driver lost its shunt chain, which drove a node with no
shunt gate behind it (Segment logic, Pre-drivers). The s15 shunt request is static, so that chain
never switched and its removal saves 24 devices and their leakage but no switching power. make driver-power gives 1.072 mW for the segment
logic, 2.275 mW for the pre-driver data chains, 3.549 mW for the shunt-gate chains and 7.266 mW
for the output stage. The vdd side fell by 1.37 mW, but the segment logic only by 0.044 mW, because
the smaller s8 and s4 inputs are a small part of what the logic drives. tx_segctl serves s8, s4 and
the three fixed segments alike, so its output inverters were left at their widths. Sized for the
s4 pins alone they would save about 15 uW (about 6 um of inverter width), which needs a segment
cell of its own for s4 and a new check of the shunt timing. The allocation still needs fewer or
shorter routed nets.

Two other structures were built on the design before the sizing (1.449 mW) and not kept. In the
first, each segment cell formed its own complements, so tx_segdata drove four shared lines (data,
rise, fall_b, trans_b) instead of eight and the pub, pd and shb rows of tx_segctl went away. make
driver-power gave 1.091 mW for the segment logic, but the pad edge at slow rose to 98.2 to 108.9
ps on the rising side (96.9 to 97.4 ps before), because txp and txn now took their requests
through different paths, and the supply ripple at tt and -40 C rose from 15.28% to 16.82%. In the
second, the request rows passed the chosen line straight onto the route, with no inverters in the
segment cells, and tx_segdata got one inverter driver for each line. make driver-power gave
1.303 mW, the route edges slowed to 133 to 201 ps (20 to 80%) against 53 to 55 ps with the
buffers, and at slow an isolated 1 at setting 0 reached only 0.15 V of its 0.5 V differential
level. A pass gate moves the charge of the route and the pre-driver pin onto the line driver and
adds its diffusion to the line, so it saves little. Neither is in the design. Of the four
structures tried, the one in the design gave the lowest figure, 1.072 mW against 0.5 mW. The
delayed shunt turn-on (Shunt of a one-bit run half on) then raised it to 1.130 mW, because the
shunt rows now switch on one-bit runs at tt. tests/test_driver.py holds the figure to 0.5 mW as a
listed miss.

Shunt of a one-bit run lost with narrower shunt gates
-----------------------------------------------------

In the first pass of the power sizing the sh and shb rows of tx_segctl took 0.15/0.3 um gates like
the other rows, and the trans and trans_b stacks of tx_segdata were scaled down with the other
lines. c8_sh then rose 328 to 344 ps after trans_b instead of about 306 ps and fell 20 ps sooner,
so on a one-bit non-transition run its pulse shrank from 210 to 120 ps and no longer reached the
shunt gate (p8_sp stayed at the supply). The run was the driver_power deck at tt with 24 bits of
PRBS7 and the nodes probed. make driver-power read 3.122 mW for the shunt-gate chains instead of
4.255 mW, which was lost function and not saved power. The sh and shb gates are back at 0.3/0.6 um
and the trans stacks at 4 um PMOS and 2 um NMOS, and c8_sh and p8_sp cross within 10 ps of where
they did before.

Shunt of a one-bit run half on
------------------------------

The sh and shb rows of tx_segctl made their turn-on edge late with a skewed first inverter (0.15 um
NMOS in sh, 0.3 um PMOS in shb), so the shunt request rose as a slow ramp. On a one-bit
non-transition run the turn-off edge came before that ramp reached the rail, and the shunt gate was
only half on or stayed off. tests/test_driver.py::test_shunt_gate_on_every_run (setting 16, five
one-bit runs and two longer ones) counted the sn pulses that reach 90% of vdd on 2 of 7 runs at tt
and the sp pulses that reach 10% on 6 of 7. A 0.6 um PMOS in the shb row gave 6 of 7 at tt but 45 ps
of s8 overlap, because a stronger skewed edge also turns the shunt on sooner.

Each row is now a NAND (sh) or NOR (shb) of its mux node and a copy delayed by two minimum
inverters, with full-swing edges on both sides. The same test gives 6 of 7 on every shunt gate at
tt and 7 of 7 at fast, with 0 ps of overlap at every corner. make driver-power (tt, 127 bits of
PRBS7) reads 4.506 mW for the shunt-gate chains instead of 3.549 mW, because they now switch on the
one-bit runs, and 1.130 mW for the segment logic instead of 1.072 mW. s1 and s2a, which shunt at the
calibrated codes of the outer corners, follow s8 and s4 through tx_seglate and tx_predrv_fixed. The
same test with codes 42/27 at slow gives 2 of 7 on the s1 gates as on s8 and s4, and with codes 8/8
at fast 7 of 7 on s8, s4, s2a and s1 (a copy of the test with those codes, not kept).

The slow corner stays at 2 of 7, and this is not fixed. On a one-bit run at slow the trans_b line
reaches only 0.99 V of 1.14 V, the sh mux node is above half swing for 268 ps, and its delayed copy
rises 142 ps after it, so sh_mid falls only to 0.68 V and shb_mid rises only to 0.40 V (SHORT_RUNS
deck at slow with the nodes probed). The pulse is short ahead of the new gate too. The same gates
with both inputs on the mux node, so with no delay at all, still gave 2 of 7 at slow. Scratch copies of the cells with the turn-on stacks of tx_segdata doubled
(trans NMOS 2 um, trans_b PMOS 4 um) reached 5 to 6 of 7 at slow, but the same delay then gave
42 ps of overlap at fast. With those stacks, delay inverters of 0.18 and 0.25 um length gave 16 and
0 ps at fast and 3 to 4 and 2 of 7 at slow, so no delay met both corners. A fix needs a wider
one-bit pulse on the shared line and at the mux node, or a turn-on that tracks the drive path of the
pre-driver.

Pad edge faster after the pre-driver inputs shrank
--------------------------------------------------

With the smaller tx_predrv_trim inputs and the old tx_seglate, tests/test_driver.py gave a pad edge
at setting 0 of 63.3 to 63.6 ps at tt and 44.4 to 44.9 ps at fast, against 66.0 to 66.7 and 47.7 to
47.9 ps before. tx_seglate of s15 drove lighter pins and ran faster, so the late half of the
conductance turned on sooner and the stagger that sets the edge shrank. Its inverters are now 13%
narrower, which keeps them at fanout 6 as before, and the edge is 64.7 to 65.4 ps at tt, 94.3 to
94.6 ps at slow and 46.1 to 47.1 ps at fast.

Own step of the lane not settled at slow
----------------------------------------

After the tx_segdata lines were widened, the lane at slow stopped on the model's own step with
"setting 11: step is not settled at its start and end". The step run held dm high for 6 UI. With the
wider lines the transition bit of setting 11 lasts its whole UI, and at slow the pads reach the
non-transition level only about 4 UI after dm (909 ps of delay to the crossing plus the transition
bit). The first 0.4 UI of the falling edge, 2 UI ahead of dm's fall, then still moved by 4.3% of the
swing, against 0.2% with the earlier lines (step run alone at slow, codes 52/52). The step run now
holds dm for 8 UI, and the same start moves by 0.13%.

Planted s8 fault no longer closes the model's eye at slow
---------------------------------------------------------

With s8's data inputs swapped (tests/faults/s8_data_swapped.patch applied to the working copy and
taken off again), the model bench at slow gives 206.3 mVppd and 0.721 UI at setting 5 on the widened
lines (`signoff sim signoff/sst_tx.toml model --corner slow`, schematic, 152 CPU s), against 172.1
mVppd before. The shunted segments now deliver their whole transition bit, so the healthy driver and
the faulty one both have more eye at slow, and the fault no longer takes model_eye_height under its
200 mVppd limit there. tt and fast have more eye still. It was not rerun at the other corners. The
fault now aims at the driver test of the pads' impedance at tt (test_pad_impedance[tt] in
tests/test_driver.py), where each pad's pull-up reads 134.7 ohm with s8 against the other
segments, against the 45 to 55 ohm the test holds, and two DC points replace three model
runs.

Ripple of the widened lines with the tracked decode
---------------------------------------------------

The widened tx_segdata lines gave 9.7% at tt and -40 C on the fixed table, and the tracked decode
gave 10.95% there on the earlier lines. Together they give 15.3% (supply bench, schematic, 127 bits
of PRBS7, codes found by the bench). The class charges at tt and -40 C are 2.76 and 2.59 pC for
transitions after a transition and after a non-transition bit and 2.27 pC for a non-transition bit
after a transition. The decode's setting 16 has only the s2a and s2b split pair, half the split
current of the fixed table's row, and the widened lines move more charge on transitions, so the
table's balance is off by about 20%. The other points read 15.9% at tt and 105 C, 23.5 and 20.9% at
slow and 26.4 and 26.8% at fast. A row that balances both needs more split current on the
non-transition bits without the polarity error of a split of s4 against s2a and s2b, which no row
of the present segment weights gives. The de-emphasis rows are kept, and the ripple row stays
missed with these figures.

Non-transition state of the weak track not settled
--------------------------------------------------

In the clean-clone CI run before landing the tracked decode, the deemph bench at slow and -40 C
stopped on setting 13's low non-transition state, whose txn pad still moved 2.10 mV over the last
30% of its 3 ns hold, against the 2 mV the bench accepts. Only the first non-transition state of
each setting was held for 12 ns, on the assumption that the other polarity leaves vmid where it is.
On the weak track in the cold, vmid settles at a slightly different balance on the two polarities
and moves slowly through the cold shunt gates. Both non-transition states of every setting are now
held for 12 ns. Later runs at seven points (tt, slow and fast at -40 C, 105 C and their own
temperature) showed every second state within 0.05 mV of its 12 ns level by 6.5 ns, except on rows
where s1 alone shunts, so the second state of the other shunting rows now holds 7 ns and those rows
keep 12 ns for both.

Held-state deck stopped at its first time point
-----------------------------------------------

With both non-transition states held, the deemph bench at slow and -40 C then stopped on its
s8-drive deck. Under KLU the operating point converged, but the first time point of the transient
failed on a timestep too small at the dm input of tx_segdata. A held-state deck that stops this way
now runs once more under Sparse, and the bench reports the rerun on its error output. Any other
simulation error still stops the bench.

MIM decoupling wider than TopMetal1 may be drawn
------------------------------------------------

The schematic had two 39 um MIM squares on vmid. Their TopMetal1 plates tripped the 30 um width
limit for metal without slots (Slt.c), and the kit's own MIM generator stops at 30 um for that
reason. vmid now has four 27 um squares, 4.4 pF in all, two on each side of the block's axis.

Resistors lost in the GDS that LVS reads
----------------------------------------

In the first LVS run no rppd or rhigh was found in the layout. Magic writes no EXTBlock over them,
which is a known gap, but on this layout its pSD rule (the resistor poly grown by 0.18 um) also came
out empty, although it works on a resistor drawn alone. Without both layers Magic reads the body
back as plain poly. layout/finish.py now adds EXTBlock and pSD over every resistor, and nSD over
the rhigh divider, from the resistor boxes that the layout script lists.

Supply labels on stray metal and a floating MIM plate
-----------------------------------------------------

The second LVS run had the vddtx and vss labels on short pieces of metal1 that stopped short of
their rails, and the second MIM of each side had its bottom plate on no net. The labels now sit on
the rails, and a metal5 bridge joins the two bottom plates of each side.

Lane too slow on the unmerged extraction
----------------------------------------

Magic extracts every finger as an instance of its own, so tx_outstage's 116 transistors became 1318
instances. With that netlist the slow lane took 877.9 CPU s (648.6 s in the tx_top transient)
against 493 s on the schematic, at the edge of the 900 s budget of a corner, and the other corners
are slower. The benches now simulate Magic's extraction with parallel fingers of one size merged into
one instance with m (layout/extract.tcl, `ext2spice merge conservative`), which ngspice evaluates
once. signoff holds that netlist to the schematic and to Magic's own capacitance. The figures of the
unmerged run at slow were 0 errors in 140 bits, 453.7 mVppd, 0.8245 UI and 2.98% model agreement.

Supply ripple worse on the extracted output stage
-------------------------------------------------

With the output stage extracted, the ripple row, already missed on the schematic, went from 14.9 to
27.0% to 21.6 to 34.6% (supply bench, 127 bits, whole run). The shunt nodes carry 19 to 88 fF
against the 5 fF estimated, most of it the shunt rows' drain strips beside their vmid source
strips, and the trimmed segments' inner nodes 25 to 35 fF against 10 fF. That charge moves through
vddtx on transitions and is not balanced by the static decode table (3.03 against 2.27 pC for a
transition after a transition and a non-transition bit after a transition, tt and -40 C). It is
not fixed. Shunt rows drawn with more room between their drain and source strips, or
a decode table retuned on the extracted block, would be the next attempts.

Extraction unreadable outside signoff
-------------------------------------

`make outstage` with the extraction stopped on its first deck, because Magic wrote the extraction
in its SPICE3 format, where a capacitor on a floating node ends in a bare ``**FLOATING`` that
ngspice reads as a parameter. signoff reads the same file and was not affected. layout/extract.tcl
now asks for Magic's ngspice format, which writes the note behind "$".

Error count of prbs_chk too slow at the slow corner
---------------------------------------------------

The checker compared a word, summed its 16 error bits and added the sum to the saturating 16-bit
ERROR_COUNT in one clk_word cycle. In the first flow runs this path missed setup at the slow corner
by 1.42 ns with 2.5 ns port budgets, by 0.17 to 0.32 ns from a register after placement, and by
7 ps routed with 1.28 ns budgets. The sum is now registered and added one word later, so the adder
is no longer in series with the compare.

Global routing congestion at 40% utilisation
--------------------------------------------

With CORE_UTILIZATION 40 and PLACE_DENSITY 0.6 the repair after global routing stopped on GRT-0116
(congestion), though the routing usage was only 12.6%. The flow now places tx_digital at 30% and
0.5.

Replica model deciding on the new code
--------------------------------------

The first replica model with a decision time kept the time of the last code change in a block of
its own, so a comparison clocked on the edge that changed the code could still see the new code,
depending on the order Icarus ran the two blocks in. The change time is now kept in the block that
computes the pin voltage, and the comparison reads its input 10 ps after the clock edge.

Latch glitch in the decision-time measurement
---------------------------------------------

Near the balance at slow, the NMOS-input comparator's latch output crossed vdd/2 and came back
within about 1 ns (512.07 ns in the zcal run), and the first decision-time measurement refused the
run. The decision time is now taken at the last vdd/2 crossing while comp_clk is high.

AMI far end cut short by AMI_GetWave
------------------------------------

The first lane run of the AMI model read its AMI_GetWave path and its AMI_Init path 28 to 39 mV
apart (lane benches at tt, slow and fast, outside signoff). AMI_GetWave returns exactly as many
samples as it is given, and the stimulus ended one UI after the last bit, so the post-cursor of the
last bits, which lands 1.25 to 1.45 UI late, was cut off, and the record was one sample shorter
than the model's. The lane bench now gives AMI_GetWave two quiet UI after the bits and cuts the far
end to the model's length. The two paths then agree within 0.3 mV, and the rest is the end of the
impulse record that AMI_Init is given. The compared bits end eight UI before the record does, so the
eye itself was not affected.

Shunt turn-on late behind the delayed copy
------------------------------------------

The new per-leg measurement in tests/test_driver.py (drain currents of every finger, a path
conducting above 10% of its leg's mission current vdd/4 over the leg resistance, settings 16 and 15,
SHORT_RUNS) was first run on the driver as it stood, with the schematic output stage. The shunt of
s8, s4, s2a and s1 started 113 to 162 ps after its leg's drive device stopped at fast, and at tt
and slow it never conducted on some one-bit runs (an infinite delay). The sh and shb rows of
tx_segctl held the turn-on back by two minimum inverters (about 90 and 120 ps at tt, twice that at
slow), on top of a shunt chain whose first stage was skewed weak for the turn-on.

The rule only asks that the shunt start no later than 20 ps after its leg stops, and a shunt that
overlaps its own leg drives vmid only. The rows are now plain inverters (1.2/1.2 um in sh,
2.4/1.2 um in shb), the turn-on stacks of trans (NMOS) and trans_b (PMOS) in tx_segdata are doubled
to 2 and 4 um, and the first stage of every shunt chain is strong for the turn-on (ts1 NMOS and tt1
PMOS doubled or 1.5 times, their other device weakened so that the input stays near its old size).
The shunt now starts ahead of its leg's turn-off at every corner, the latest by 63.7 ps at tt, 75.1 ps
at slow and 46.9 ps at fast, and every shunt gate of s8 and s4 reaches its rail on all 8 runs at
all three corners (test_shunt_gate_on_every_run, setting 16). It overlaps the
leg by up to about 300 ps at slow after a pull-down, because the pull-down of a shunted leg stops on
the slow rising edge of fall_b or rise_b (single PMOS of the NAND). That overlap is allowed and costs
vddtx charge on each non-transition bit after a transition, which the balance table must carry.

Short-run record ended before the last one-bit run
---------------------------------------------------

test_shunt_gate_on_every_run simulated exactly the 22 bits of SHORT_RUNS. The pads lag dm by about
1.5 ns at fast and 2.2 ns at slow, so at slow the last one-bit run (bit 20) was never in the record,
and the test could give at most 6 of 7 there whatever the circuit did. The earlier "2 of 7 at slow"
was 2 of the 6 runs in the record. The deck now holds the last bit for six more UI
(SHORT_RUNS_HELD), which adds one long run, so the test expects 8 pulses on each gate.

Dead time from the weak turn-on devices of the pre-drivers
-----------------------------------------------------------

On the driver as it stood (schematic output stage, settings 16 and 15, SHORT_RUNS, codes 25/20) every
leg had both its pull-up and pull-down off at each crossing for longer than the 15 ps allowed at
slow, and s1 overlapped at fast.

.. list-table::
   :header-rows: 1

   * - corner
     - worst overlap (ps)
     - worst dead time (ps)
   * - tt
     - 15.3 (n1), 11.0 (p1), 0 elsewhere
     - s15 31.4, s8 25.9, s4 22.4, s2a 33.7, s2b 25.7, s1 57.3
   * - slow
     - 0
     - s15 55.9, s8 65.9, s4 61.9, s2a 75.2, s2b 49.1, s1 107.5
   * - fast
     - 18.4 (n1), 16.4 (p1), 3.5 (p2a), 3.2 (n2b)
     - s15 18.1, s8 14.3, s4 11.5, s2a 22.1, s2b 13.6, s1 40.2

The pre-drivers sized every device that turns a finger on at 80% of its fanout size, and the last
NAND and NOR turn the finger on through their series stacks. The pull-up turned on 52 to 56 ps after
the pull-down turned off at slow in s15 and the pull-down 18 ps after the pull-up, because the
pull-up chain was the slower one on average (its stage-1 NMOS of 0.75 um, stage delays of 99, 87 and
49 ps at tt against 82, 62 and 48 ps for the pull-down chain turning off).

Break-before-make is now set by a turn-on sizing per cell (the pre-driver notes give the
percentages). The step that moved s15 from 30/8 ps to -1/0 ps at tt (rising/falling crossing) was
tu1n 0.75 to 0.95 um, tu2p 7.9 to 8.7 um, the NAND stacks 5% wider, td1 narrowed by 15% and then its
PMOS widened by 10%, td2n 5% wider. A first step with tu1n doubled, tu2p 1.3 times and the NAND stacks
1.2 times overshot to 59 ps of overlap at tt, because the larger tu1n loaded the seglate inverter and
slowed the pull-up's turn-off by 50 ps. These stages are that sensitive to load.

With the sizing kept (schematic output stage, tests/test_driver.py, SHORT_RUNS_HELD, settings 16 and
15), and with tx_seglate narrowed for the pad edge as described under Pad edge shortened by the
break-before-make sizing:

.. list-table::
   :header-rows: 1

   * - corner
     - worst overlap (ps)
     - worst dead time (ps)
   * - tt
     - n1 23.2, p1 21.4, n4 11.6, p4 6.4, n8 5.4, under 5 elsewhere
     - n1 57.2, p1 51.3, p2a 21.0, n2a 15.2, s15 6.9, under 12 elsewhere
   * - slow
     - 0
     - s1 115.5, s2a 59.9, s2b 32.0, s8 28.6, s4 23.6, s15 23.7
   * - fast
     - s1 26.8, s4 14.8, s2b 12.8, s8 12.5, s2a 11.8, s15 8.0
     - n1 39.0, p1 34.7, s2a 12.6, under 5 elsewhere

Dead time at slow is cut by 20 to 62% on every leg but s1, which gets worse, and the overlap moves to
the fast corner instead, which the rule holds to 5 ps.

Not met on any leg. The crossings of s8, s4, s2a, s2b and s1 spread by 25 to 35 ps between fast and slow
(for example s2a's rising crossing at -4.6 ps at fast and 26.8 ps at slow), more than the 20 ps
between the two limits, so no shift of the turn-on sizing can meet both. The fixed pre-driver's pull-up
turns on through a series NMOS stack and its pull-down turns off through a single NMOS, and the
stack loses more speed at ss, 1.14 V and 105 C. For s8 and s4 in shunt mode the crossings also
depend on the shared lines: the pull-down stops on the slow single-PMOS edge of fall_b and the pull-up
starts on the series-PMOS edge of rise. Widening the rise_b and fall_b PMOS to 1.2 um cut the shunt
overlap but raised the rising crossing of s8 at slow from 42 to 108 ps, and widening the rise and fall
stacks by 30% instead gave 19 ps of overlap at slow, so neither is in the design. s1 is worst: in
shunt mode its rising crossing is 28 ps at fast and 91 ps at slow and its falling one -31 and -6.5 ps,
because its requests come through tx_seglate from the rise_b and fall rows. Widening the pu and pd
inverters of tx_seglate by 40% and narrowing its pub and pdb inverters by a quarter moved s1's two
crossings by about 47 ps each way and s15's with them, far more than expected, and was not kept. A fix needs turn-on and turn-off paths of the same kind in each pre-driver (the same stack on
both edges, or the finger gates driven by inverters with the code gating ahead of them), and
requests for s1 that do not pass the cross-coupled tx_seglate.

All figures are from the schematic output stage, runs in a scratch copy of the tests/test_driver.py
decks (SHORT_RUNS_HELD, settings 16 and 15, 1 ngspice thread).

Pad edge shortened by the break-before-make sizing
---------------------------------------------------

With the turn-on sizing in the pre-drivers, the pad edge at setting 0 (tests/test_driver.py, schematic
output stage) fell from 63.4 to 64.1 ps to 54.8 to 55.8 ps at tt, out of its 60 to 80 ps window, and
to 79.0 to 79.6 ps at slow and 39.8 to 40.8 ps at fast, because every finger now turns on faster and
the one-inverter stagger of s15 and s1 no longer spans the edge. The data inverters of tx_seglate were
then narrowed to lengthen the stagger (scratch runs of the setting 0 deck at tt): a tenth narrower gave
57.8 to 58.5 ps, a fifth narrower 67.8 to 69.2 ps, and 40% narrower 96.3 to 97.8 ps. The slower request
edges from tx_seglate also lengthen the turn-on of the s15 and s1 pre-drivers more than their turn-off.
With a fifth narrower, s15's worst crossing went from 6.6 ps of overlap to 3.8 ps of dead time at fast
and from 13.2 to 33.1 ps of dead time at slow, and s1's dead time in drive mode at slow from about 50 to
65.3 ps (setting 16 runs).
The narrower tx_seglate was kept, because the pad edge at tt is a row the driver must keep, and the
s15 pre-driver then took one more turn-on step (tu1n 1.0 um, tu2p 8.85 um, td1p 2.95 um, td2n 8.0 um,
the NAND and NOR stacks 1.5% wider). That gave 8.0 ps of overlap at fast and 23.7 ps of dead time at
slow for s15, and a step twice that size gave 13.9 and 12.4 ps, so s15's fast-to-slow spread grew
from 20 to about 30 ps with the slower request edges. The pad edge is then 65.5 to 67.0 ps at tt,
92.2 to 93.6 ps at slow and 47.8 to 49.2 ps at fast (tests/test_driver.py::test_edge), against 63.4
to 64.1, 93.7 to 93.9 and 44.5 to 45.8 ps before.

Isolated-bit de-emphasis at slow and -40 C
------------------------------------------

`signoff sim signoff/sst_tx.toml deemph --corner slow --at temp=-40` (schematic, codes 42/27 found by
zqcal, track 2, 959 CPU s) on the driver with the changes above reads setting 16 at -4.60 dB on
isolated non-transition bits against -6.02 dB nominal, an error of 1.42 dB (row deemph_error missed,
at most 0.5 dB). The settled levels give -6.12 dB (error 0.19 dB), and the step, deepest and
shallowest rows are met (0.59, 6.12 and -0.0004 dB). The same bench run outside signoff on the cells as
they were before (benches/deemph.py with the slow header at -40 C, schematic, codes 42/27, 1008 CPU s)
read -1.99 dB on isolated bits, an error of 4.03 dB, and 0.19 dB settled. The shunt that no longer
waits for its leg closes most of that gap. The rest was not traced. The cold shunt gates (130 ohm at ss,
1.14 V and -40 C, the listed miss of test_shunt_to_drive_ratio) are one candidate.

Strong bound from a hand estimate took the wrong row at two tt points
---------------------------------------------------------------------

The shunt step compares zq_pu of the replica bridge (both calibrated s8 copies against their 600 ohm
references, the s8 shunt-leg copy between the pins) with a weak and a strong bound. The strong bound
was first placed at 0.591 vdd from a hand model of setting 16's level against the s8 shunt-to-drive
ratio. All figures are from the schematic of tx_driver, tx_replica and tx_zqref (estimated wire
loads), run by ``python -m sst_tx.trackcheck`` (folder /tmp/zq/tc1).

- tt, 105 C: zq_pu 713.6 mV against a strong bound of 709.0 mV, picked nominal. Setting 16 was
  -6.30 dB nominal and -5.78 dB strong, so strong was nearer (0.24 against 0.28 dB off).
- tt, -40 C, 1.26 V: zq_pu 752.7 mV against 744.4 mV, picked nominal. Setting 16 was -6.35 dB
  nominal and -5.76 dB strong (0.26 against 0.33 dB off).

Cause: the hand model put nominal at -6.02 dB for a ratio of 1. On transistors a ratio of 1 gives
-6.24 to -6.35 dB on the nominal track, so the strong bound belongs higher. Fix: the strong bound
moved to 0.599 vdd (rhigh lengths 11.36 and 17.04 um).

tt at 105 C and 1.14 V still takes the strong row
-------------------------------------------------

With the strong bound at 0.599 vdd (schematic, ``make track-check``, folder build/trackcheck) eight of
the nine points pick the needed track. tt, 105 C, 1.14 V reads zq_pu 676.2 mV against a strong bound of
683.1 mV and picks strong, while setting 16 is -6.26 dB nominal and -5.74 dB strong (0.24 against
0.28 dB off), so the pick costs 0.04 dB and stays inside the 0.5 dB limit.

Cause: as zq_pu over vdd the tt points read 0.5932 (105 C, 1.14 V, needs nominal), 0.5947
(105 C, strong), 0.5957 (25 C, strong), 0.5974
(-40 C, 1.26 V, strong) and 0.6008 (-40 C, nominal), so no bound that is a fixed fraction of vdd
separates them. The s8 ratio on tx_driver does not order them either (0.969, 0.955, 0.980, 0.983,
1.033). The two tracks are within 0.07 dB of equally good at all five points. No fix:
a bound with a supply-dependent offset would fit these four points with 1 to 2 mV of margin, which
the comparator's offset (up to 6 mV in the tt mismatch samples, taken to the nominal side by the
step's rule) would not keep. Which segment besides s8 moves the level at these points (s4's shunt
leg, the untrimmed s1 and s2) has not been measured.

Isolated non-transition bits carry far less de-emphasis than the held states
-----------------------------------------------------------------------------

The deemph bench now also reads the pad level of a one-bit run of non-transition bits at mid-UI.
It runs one transient of 0011 data that steps through settings 1 to 16, eight bits a setting,
into 100 ohm and the pad capacitance. dm and dp are PWL sources behind the bench's 50 ohm and kit
inverters, with dp one UI late. Each reading is taken 1.5 UI after the pad crossing of the
transition bit before it and divided by that transition bit's own level at its mid-UI, for both
polarities. The worst distance from nominal is folded into error_db.

Two runs of ``signoff sim signoff/sst_tx.toml deemph --corner slow --at temp=-40`` in the working
tree, both with the extracted output stage and schematics for every other block, on codes 42/27
from zqcal on the corner's replica (weak track). Run A started at 13:15 UTC. Run B started at
13:43 UTC, after the segment-cell netlists (tx_predrv_*, tx_segctl, tx_segdata) had been
regenerated at 13:33 with changes to the shunt timing. Both give settled_error_db 0.19 dB and
setting 16 at -6.12 dB held.

=======  =======  ======  ===================  ===================
setting  nominal  held    isolated, run A      isolated, run B
=======  =======  ======  ===================  ===================
1        -0.28    -0.24   +0.10 / +0.13        -0.07 / -0.04
4        -1.16    -1.11   -0.78 / -0.73        -0.80 / -0.74
8        -2.50    -2.67   -0.74 / -0.71        -1.52 / -1.49
12       -4.08    -4.20   -1.41 / -1.40        -3.01 / -2.97
15       -5.49    -5.60   -2.03 / -2.02        -4.70 / -4.63
16       -6.02    -6.12   -1.49 / -1.46        -3.84 / -3.85
=======  =======  ======  ===================  ===================

(isolated high / low in dB). isolated_error_db is 4.56 dB in run A and 2.18 dB in run B, both at
setting 16, so deemph_error misses its 0.5 dB in both.

Cause, from the pad record of run A at setting 16: the transition bit reaches 544 mV at its mid-UI
and 569 mV at its end. The non-transition bit after it is still at 562 mV 0.125 UI in, 460 mV at
mid-UI and 336 mV at 0.75 UI, against 285 mV held. The neutral segments leave drive and reach the
shunt or split state over most of the UI, so a one-bit run is de-emphasised only near its end. The
first pad crossing comes 1.11 ns after the dm source edge. In run B the settings that split s2a
against s2b (4, 5, 8, 12, 16) are the furthest from nominal, and those that shunt s2a come closer.

At tt (schematic, outside signoff, codes 26/21) a prototype of the same transient on the tree of
about 13:05 read setting 16 at -4.34 / -3.98 dB, and a run with 20-bit blocks at about 13:31 read
setting 7 at -0.97 dB (nominal -2.14), 14 at -2.50 dB (nominal -5.00) and 15 at -2.39 dB
(nominal -5.49). On the tree of 13:40 the same prototype read setting 16 at -6.25 / -6.22 dB and
setting 8 at -2.58 / -2.58 dB, so at tt the new shunt timing brings the isolated bit to nominal.

This is the half-shunted one-bit run of design review row 24, now seen by the de-emphasis row.
No fix was made in the benches; the fix belongs to the shunt and split timing in the segment
cells, and the measurement was not weakened.

The lane's model now takes the isolated levels in its taps. The model bench at tt
(``signoff sim signoff/sst_tx.toml model --corner tt`` in a clean copy of the committed tree with
only the bench and model changes, extracted output stage, codes 26/21) moved from setting 10 to 13,
from 401.5 to 383.4 mVppd at 1e-12 and from 0.7257 to 0.6893 UI. Its isolated levels at tt on that
tree were far from nominal for the settings that shunt s2a (7: -0.94 dB, 11: -1.65 dB,
14: -2.33 dB, 15: -1.87 dB).

Supply ripple row: tx_balance timing
------------------------------------

Every figure below is from the extracted output stage (``SST_TX_DRAWN=1``) at tt and -40 C,
setting 16, on the codes and track that zqcal finds on the corner's replica (23/15, nominal).
Full runs are ``benches/supply.py --corner tt --temp -40 --bal CODE`` (127 bits of PRBS7, about
365 CPU s each). Short runs are the same deck cut to 8.8 ns (20 bits) at code 15, with the gate of
leg 3 saved, about 82 CPU s each. Class charges are transition after transition, transition after
non-transition, non-transition after transition and non-transition after non-transition.

With the bleed off (code 0) the bench reads 23.38%, with class charges of 3.056, 2.851, 2.234 and
2.265 pC. The first cell switched each leg from an inverter on trans_b and a NOR2 with the code bit.
At code 15 the ripple was 24.02%. The bleed added its full 1.53 pC to a non-transition bit inside a
run, but only 0.88 pC to the last bit of a run and 0.51 pC to a one-bit run. The legs turned off
about 165 ps before the window of the next transition bit opened and turned on about 15 ps after
the window of a run's first bit. trans_b itself rises about 300 ps and falls about 370 ps ahead of
those windows, and the NOR's series PMOS made the turn-on about 110 ps slower than the turn-off.

The second cell held the legs on after trans_b fell, through four inverters of L = 0.3 um and a NOR2
of trans_b and that copy (about 230 ps of hold). A one-bit transition between non-transition bits
then left the hold NOR high for only 150 to 210 ps, which the slow leg NORs never passed, so the
legs stayed on through most transition bits (1.24 pC of the 1.53 pC at code 15 on a transition
between two non-transition bits). The runs at codes 0 and 15 predicted at best 20.9% (code 10). The
bench runs of this cell were stopped after tt at -40 and 25 C.

The third cell (kept) is an inverter on trans_b, a hold of two inverters, a NAND2 of the two (held)
and, in each leg, a NAND2 with the code bit and an inverter on the switch. Its lag behind trans_b is
set by sizing. The short runs gave these lags (gate of leg 3 at vdd/2, after trans_b at vdd/2). The
ripple is predicted from the code-0 run, with each bit getting the unit current times its overlap
with the bleed, 0.102 pC a code over a whole window.

.. list-table::
   :header-rows: 1

   * - cell
     - turn-on lag
     - turn-off lag
     - on, against the window
     - off, against the window
     - predicted ripple (code)
   * - chain 3 x L 0.33 um, hold 2 x L 0.35 um, small gates
     - 499 ps
     - 726 ps
     - +201 ps
     - +354 ps
     - not computed
   * - chain L 0.22 um, hold L 0.25 um, stronger gates (A)
     - 422 ps
     - 665 ps
     - +124 ps
     - +294 ps
     - not computed
   * - chain L 0.26 um, hold L 0.30 um (B)
     - 459 ps
     - 739 ps
     - +161 ps
     - +368 ps
     - not computed
   * - one inverter, hold 2 x minimum (C)
     - 322 ps
     - 411 ps
     - +35 ps
     - +43 ps
     - 8.53% (9)
   * - three minimum inverters, hold L 0.15 um (D)
     - 339 ps
     - 474 ps
     - +53 ps
     - +106 ps
     - 8.87% (10)
   * - C with gates skewed for turn-on (E)
     - 244 ps
     - 552 ps
     - -42 ps
     - +184 ps
     - 10.58% (10)
   * - E with stronger turn-off (G)
     - 256 ps
     - 516 ps
     - -42 ps
     - +145 ps
     - 8.99% (9)
   * - between C and E (H, kept)
     - 285 ps
     - 465 ps
     - -13 ps
     - +94 ps
     - 7.14% (9)

The same prediction with the legs switching exactly at the window edges gives 8.92% (code 7), and
with the turn-off 80 ps into the next bit 7.02% (code 9). A turn-off inside the next transition bit
helps, because a transition after a non-transition bit draws about 0.2 pC less than one after a
transition, and the bleed's tail makes up part of it.

The segment-logic cells changed under the runs (tx_segdata's trans_b got 4 um PMOS stacks), and
the short run of H on the new cells put trans_b's rise 55 ps earlier and its fall 22 ps later, so
the legs turned on 97 ps ahead of the window and off 120 ps into the next bit. H was retuned on the
new cells (short runs, tt and -40 C, code 15).

.. list-table::
   :header-rows: 1

   * - cell
     - turn-on lag
     - turn-off lag
     - on, against the window
     - off, against the window
   * - H on the new cells (H2)
     - 240 ps
     - 467 ps
     - -97 ps
     - +120 ps
   * - three inverters, gates with equal edges (K)
     - 352 ps
     - 467 ps
     - +2 ps
     - +120 ps
   * - K with the hold's second inverter 0.9/0.45 um (K2, kept)
     - 355 ps
     - 429 ps
     - +2 ps
     - +80 ps
   * - K with both hold inverters wider (K3)
     - 349 ps
     - 434 ps
     - -3 ps
     - +85 ps

The generator's runs of H on the old cells gave 6.38% at code 8 at tt and -40 C (21.52% at code 0),
with 1.53 pC a code-15 bleed inside a run, 0.33 to 0.37 pC in a transition after a non-transition
bit and 0.02 pC in a transition after a transition. Those runs were stopped when the cells changed,
and the table was made again on K2 from one netlist snapshot for all points.

The generator's runs of K2 (one snapshot of the cells taken at the start) gave, from codes 0 and
15 by superposition, 7.83% at code 6 at tt and -40 C (nominal track, codes 23/15), but 12.32% at
best (code 9) at tt and 25 C and 12.72% (code 10) at tt and 105 C. The new shunt-track step of
zqcal picks the strong track there (codes 26/21 and 30/33). On the strong track the first
non-transition bit of a run draws 3.09 pC at code 6 against 2.47 pC for the bits after it, so no
single code serves both, and the bits followed by a transition draw about 0.2 pC less than those
followed by a non-transition bit at every point.

A late turn-on takes bleed off the first bit of a run only, and a longer tail adds to a transition
after a non-transition bit. Predicted from the same runs (each bit gets the unit current times its
overlap with the bleed), with the best code in brackets:

.. list-table::
   :header-rows: 1

   * - turn-on, turn-off against K2
     - tt, -40 C
     - tt, 25 C
     - tt, 105 C
   * - as K2
     - 7.83% (6)
     - 12.32% (9)
     - 12.72% (10)
   * - on 100 ps later
     - 7.46% (7)
     - 8.16% (11)
     - 7.81% (11)
   * - on 200 ps later
     - 7.27% (9)
     - 5.51% (15)
     - 6.68% (15)
   * - on 120 ps later, off 40 ps later
     - 5.95% (8)
     - 6.31% (12)
     - 6.55% (13)
   * - on 148 ps later, off 85 ps later (M)
     - 3.92% (9)
     - 7.41% (14)
     - 10.1% (15)

The kept cell (Q) has five inverters on trans_b, an inverter (held), an arming delay of two
inverters of L = 0.15 um and a NAND2 of held and its delayed copy (armed), so the legs turn on
once the run has lasted the arming delay and turn off with held. Its short run at tt and -40 C gave
a turn-on 480 ps after trans_b rises (125 ps into the window) and a turn-off 460 ps after it falls
(111 ps into the next bit). Two other arming cells gave +82 and +69 ps (no hold, N) and +85 and
+173 ps (a slower turn-off, P).

The code-0 runs do not depend on the gates of tx_balance (every leg is off and the first inverter on
trans_b is the same), so the table of Q reuses the code-0 runs of K2 at tt (-40, 25 and 105 C) and
runs everything else on the same snapshot of the cells, with Q in place of K2. The printed figures
of those three code-0 runs were not kept and were written again from their charge files and zqsearch
logs.

Table and row with Q (``make balance-table``'s generator, benches/balance_table.py, on the snapshot of
the cells taken at the start of the K2 runs with Q in place of K2; extracted output stage; ripple
from the code-0 and code-15 runs by superposition, which holds because the legs are copies of one
unit on an ideal supply):

.. list-table::
   :header-rows: 1

   * - point
     - codes, track
     - code 0
     - table code
     - ripple at the table code
     - best code alone
   * - tt, -40 C
     - 23/15, nominal
     - 20.34%
     - 12
     - 8.26%
     - 6.28% (8)
   * - tt, 25 C
     - 26/21, strong
     - 29.75%
     - 14
     - 5.95%
     - 5.35% (12)
   * - tt, 105 C
     - 30/33, strong
     - 30.20%
     - 14
     - 5.96%
     - 5.96% (14)
   * - slow, -40 C
     - 42/27, weak
     - 27.34%
     - 9
     - 11.63%
     - 11.63% (9)
   * - slow, 105 C
     - 52/52, nominal
     - 29.90%
     - 12
     - 10.30%
     - 10.30% (12)
   * - fast, -40 C
     - 8/8, strong
     - 29.62%
     - 14
     - 5.97%
     - 3.73% (12)
   * - fast, 105 C
     - 13/22, strong
     - 31.20%
     - 14
     - 5.78%
     - not printed

The row is missed at slow. At slow and 105 C (code 12) a transition followed by a transition draws
2.87 pC and one followed by a non-transition bit 3.32 pC, and a transition after a non-transition
bit followed by a transition 2.80 pC, against a mean of 3.08 pC. At slow and -40 C the same pairs
are 2.84 against 3.10 pC and 2.66 pC against 2.91 pC. The bleed runs on the bit it is keyed to and
can't tell what follows, so this spread of about 0.45 pC stays. At tt and -40 C it is 0.20 pC. It
is the charge that a bit followed by a transition hands to the next window around the crossing,
the case of the dead-time rule, so it should shrink once the segment cells meet the 15 ps dead time
at slow. No fix was made in tx_balance.

``signoff sim signoff/sst_tx.toml supply --corner tt --at temp=-40`` on the tree at 14:48 UTC,
whose tx_predrv_trim and tx_seglate had changed again after the snapshot, gave 10.84% (code 12,
codes 23/15, nominal, 397 CPU s) with class charges 3.254, 3.195, 3.486 and 3.616 pC, so code 12 is
now too much on the non-transition bits, and the table must be written again on the final cells.
``signoff sim signoff/sst_tx.toml supply --corner tt`` (both of the row's temperatures, same tree)
gave 10.84% at -40 C again and 6.26% at 105 C (code 14, codes 30/33, strong track, 382 CPU s),
with class charges 3.312, 3.372, 3.382 and 3.260 pC at 105 C.

The planted fault (tests/faults/ripple_bleed_on_trans.patch, tx_balance on trans in place of
trans_b) was applied to a scratch copy of the tree and its supply bench run at tt and -40 C on the
table's snapshot of the cells (``benches/supply.py --corner tt --temp -40``, extracted output stage,
table code 12): 36.30% against 8.26% for the clean design on the same cells, class charges 4.469,
3.705, 2.911 and 2.390 pC, 386 CPU s. It is not listed as a [[fault]], because the clean design
still misses the row at slow.

Isolated-bit de-emphasis against dead time in tx_segdata
--------------------------------------------------------

At slow and -40 C (schematic, codes 42/27, weak track, setting 16, a 0011 transient of tx_driver
from the deemph bench's sources) the txp half of s8 leaves drive 74 ps after the boundary of a
one-bit non-transition run at the pad, but the txn half leaves it 204 ps after, near mid-UI. c8_pub
rises 143 ps after c8_pu falls, because in shunt mode pub comes from rise_b, whose rising edge goes
through one 0.7 um PMOS of a NAND, while rise falls through a 0.5 um NMOS of a NOR. The isolated bit
read 315 mV at mid-UI against 565 mV on the transition bit before it (-5.07 dB), and the pad reached
its held level of 277 mV only 0.75 UI in.

Scratch copies of tx_segdata's netlist were run on the same deck and on the edge tests of
tests/test_driver.py (settings 16 and 15, slow at 105 C and fast at -40 C):

.. list-table::
   :header-rows: 1

   * - tx_segdata
     - isolated bit, slow -40 C
     - worst dead time, slow
     - worst overlap, fast
   * - as in the design (rise_b and fall_b PMOS 0.7 um, rise and fall PMOS stacks 3.45 um)
     - -5.07 dB
     - 115.5 ps (s1), 28.6 ps (s8)
     - 26.8 ps
   * - rise_b and fall_b PMOS 1.4 um
     - -5.79 dB
     - 140.3 ps (s2a), 126.2 ps (s8)
     - 14.8 ps
   * - as above, rise_b and fall_b NMOS stacks 3 um
     - -5.83 dB
     - 104.8 ps, and 65.0 ps of overlap at slow
     - 56.9 ps
   * - rise_b and fall_b PMOS 1.4 um, rise and fall PMOS stacks 5.2 um
     - -5.47 dB
     - 90.3 ps
     - 15.7 ps
   * - rise_b and fall_b PMOS 1.4 um, rise and fall PMOS stacks 6.9 um
     - -5.17 dB
     - 73.7 ps, and 21.5 ps of overlap at slow
     - 18.2 ps
   * - rise_b and fall_b PMOS 1.8 um, rise and fall PMOS stacks 6.0 um
     - -5.40 dB
     - 112.8 ps, and the s2a shunt 21.8 ps late
     - 15.0 ps
   * - rise_b and fall_b PMOS 2.0 um, rise and fall PMOS stacks 6.9 um
     - -5.37 dB
     - 120.3 ps, and the s2a shunt 50.6 ps late
     - 16.9 ps

A faster rising edge of rise_b and fall_b fixes the one-bit run, because it turns the txn pull-down
(and, on the other polarity, the txp pull-down) off with the other half of the leg. The same edge
also turns a leg off at every crossing of a transition after a transition, while the leg on the
other side still turns on through the series PMOS of rise or fall, so the dead time at slow grows
four times. Faster rise and fall stacks then give overlap on some crossings before they close the
dead time on others. No sizing of the four lines served both rules, and the design keeps the first
row. The fix needs the turn-off and turn-on of a leg to come through paths of the same kind, for
example each request and its complement formed from one gate through matched inverters, so that
one edge can be moved without the other.

Loop of the zcal bench stopped by a time reversal at slow and 105 C
-------------------------------------------------------------------

In the clean-clone CI run of this landing the zcal bench at slow and 105 C gave no impedance. Its
loop deck (zqcal in Icarus through d_cosim, on tx_cal with the shunt-step copy and the bound
switches of tx_zqref) stopped at 0.63 us with four time reversals reported by the Icarus shim, at
92.8, 195.2, 246.4 and 297.6 ns, each about 1 ns back and each on a comp_clk edge, with all three
solver settings that the bench tries. ngspice rejected a step in which the comparator regenerated
after Icarus had already run to its end. The other five points and the ten tt mismatch samples
finished. A loop that meets a time reversal with every solver now runs once more with the maximum
step cut from 3.2 ns to 0.8 ns. At slow and 105 C that run went past the first comparisons and
zqcal finished at 3.73 us with codes 52/52 on the nominal track, as in the Icarus search on the
replica table (`signoff sim signoff/sst_tx.toml zcal --corner slow --at temp=105`, extracted output
stage).

The same point later stopped at 1.60 us on a time step too small with every solver, and took three
failed runs and a fourth on 0.8 ns steps before it finished. The cause is the same: d_cosim sees an
RTL output only once a step has passed it, and then delays the output or cuts the step short and
takes it again, which at slow and 105 C met a comparator regenerating on the same edge. The loop
deck now holds a breakpoint source (vrtl_edge, on a node of its own) with a corner at the reset edge
and at every comp_clk edge, the only times at which zqcal's outputs can change, so a step always ends
there. The loop at slow and 105 C then finished in one run with no retries, about 10% fewer Newton
iterations at every other point, and the same codes, track and impedance at every point and mismatch
sample (`signoff sim signoff/sst_tx.toml zcal --corner slow`, 12 runs, schematic with the extracted
output stage). Raising ngspice's trtol back to 7 in the XSPICE deck (set xtrtol=7) cut the loop's
iterations by 45% but moved pd_code at fast and 105 C from 23 to 22 and at one mismatch sample from
22 to 21, so it was not kept.

Planted s15 fault stopped the model bench instead of failing its row
--------------------------------------------------------------------

In the fault check of the same clean-clone run, the model bench with s15's data inputs swapped
stopped at every corner with "pad crossing ... is no transition of the stream". The pads swing only
65 to 142 mVppd and glitch where the data has no transition, and the isolated-bit reading that the
model now takes from the deemph bench refuses such a record. model_eye_height then gave no value in
place of a failed one, so signoff did not count the fault as caught. It is listed as a miss. The
model needs a reading of the isolated level that gives a value on a driver whose pads do not follow
the bits. No fix was made in that landing.

The reading now times its samples from the bits sent. The driver's delay is the lag, between 0 and
4 UI, at which the pad record best matches the NRZ waveform of the stream (a 2 ps grid of lags,
refined to 0.05 ps, each integral taken exactly between the record's own time points). Every
transition bit is then read at its source edge plus that delay plus half a UI, and the bit after it
one UI later, whatever the pads do. On the clean driver at tt the lag agrees with the mean of every
transition's own crossing within 0.6 ps in all eight runs of the deemph bench (the first crossing
alone is a setting-0 edge and comes up to 19 ps later than the deep settings' crossings). With s15's
data inputs swapped (settings 13 to 16, tt) the reading gives transition levels of 0.10 to 0.24 V and
isolated levels of about 0.07 V at a lag of 84.6 ps, and no error, so the model bench can run to its
eye.

Lane at tt on the codes' track instead of zqcal's
-------------------------------------------------

The lane bench drove tx_top with the enables and balance code of the track that the codes' own rule
gives, while the model took the track that zqcal's shunt step picked. At slow and fast the two agree
(nominal and strong), but at tt zqcal picks the strong track on codes 26/21 and the rule gives the
nominal one, so the transistor lane at tt ran another de-emphasis row than the model it was compared
with. The lane's drive, the setting-0 step and front runs, and the delay run now take zqcal's track.
At tt the lane then gave 514.8 mVppd and 0.862 UI (514.3 and 0.856 before), the model's agreement
0.45% (0.09%) and the AMI model's 3.94% (3.56%), with the model's eye at 1e-12 unchanged at
390.7 mVppd (lane bench run alone, extracted output stage).

Line decode late at slow behind the half-rate streams
-----------------------------------------------------

The first retimed lines took the decode straight from the 4:2 and previous-slot stages. In the
serializer bench at slow (tests/test_serializer.py, 128 UIs of PRBS7, schematic) rise, rise_b, fall,
fall_b, trans, trans_b and the three class lines took the wrong value on 14 to 44 UIs, while data
and data_b matched. ck2 comes 188 ps after ck rises at slow and the streams 405 to 411 ps after it
(200 to 212 ps at fast), and the decode's deepest paths (an inverter, an AOI22 and a NAND, each
loaded by several gates) took 460 ps in a deck of the cell alone and about 550 ps in the bench, so the
line multiplexers' a latches closed on the rising edge of ck before their inputs settled. Buffers of
two inverters on each stream at the decode's input, in fifteen sizings, still left 26 to 38 wrong
values, because the streams themselves arrive late. Four tx_mux2 on ck with one stream on both
inputs now retime the streams on the rising edge of ck, and the decode starts 112 to 129 ps after
it at slow. The eight segment lines then matched on every UI at tt, slow and fast, but the class
lines, three levels deep, still missed 7 to 14 UIs at slow. tx_linedec now buffers each stream with
two inverters and forms each class line in one AOI33, and every line and class line matches on all
128 UIs at every corner. The latest line-multiplexer input change at slow comes 303 ps after ck falls
(390 ps with the old decode behind the flops), so it settles 0.259 UI ahead of its select, a listed
miss against 0.5 UI.

Line skew from the loads of trans_b and the data lines
------------------------------------------------------

The first line-skew runs (tests/test_driver.py, tx_ser8 into the whole tx_driver, settings 1, 8 and
16) gave the same skew at every setting, as the line inverters intend, but 12.1 ps between the rising
lines at tt and 15.9 ps in all, with trans_b always last. trans_b carried tx_balance's 5 fF route and
its input inverter on top of the load of the other lines. tx_balance's input chain now sits at the
end of the segment cells with its route on its own armed net. The data lines were then last by
6.1 ps at tt, because s15's cell put a sixth inverter on data and data_b only. tx_segdrv now carries
the same inverter on the other six lines as a load. The line inverters were also first 1.0/0.5 um,
whose falling output came 18 to 25 ps after the rising one in a bench of six cells on one line; at
1.0/0.8 um the two are within 3 ps at every corner.

Front run too short for the stream flops' latency
-------------------------------------------------

The clean-clone run of commit 9f596e2 stopped the model and lane benches at every corner in their
front run with "7 data line edges after the first bit, fewer than 8". The front run holds one word on
the register and records 24 UI past it, and the stream flops of tx_ser8 added 2 UI to the latency
from the register to the data line, so the last edge of the word fell outside the record. The front
run now records 28 UI, and the model bench at tt then ran through to its eye (372.9 mVppd and
0.744 UI at 1e-12, setting 11, model estimate on block runs of the extracted output stage,
`signoff sim signoff/sst_tx.toml model --corner tt`, 701 CPU s).

Line-skew test read the serializer's start-up pulse
----------------------------------------------------

In the landing's own CI run of commit 779909b, test_line_skew stopped at slow with "fall: falling
crossing at 7.2571e-09 s is -1.01 UI off the grid" and passed at fast, where it was listed as a miss.
The lines carry a pulse from the serializer's start-up state before the reset's zeros reach them,
and the test took every crossing after the second clk_ser edge, so at slow that pulse came into the
reading. The test now finds word 0 on the data line as the first bits after four zeros and reads
the lines from there. At fast the eight lines then cross within 4.6 ps at every setting, which meets
the 5 ps rule, and the listed misses at fast were removed.

tx_clkbuf's resized reference out of step with its schematic
------------------------------------------------------------

The same run failed test_cell_netlist_is_unchanged[tx_clkbuf]. The test applies tx_clkbuf's listed
resizes to the netlist from before the redraw, and the list still held 8/4 and 32/16 um for the
input and output inverters, sizes tried before the schematic was set to 10/5 and 40/20 um (and
2.5/1.25 and 10/5 um for the cross-coupled pairs). The list now holds the schematic's sizes.

Planted s15 fault stopped the model bench at its own step
----------------------------------------------------------

With the isolated-bit reading timed from the bits sent, the model bench with s15's data inputs
swapped ran to its training at every corner, but at slow and fast it stopped again, on "pad swing
of the step run is not positive". s15 against the other segments leaves a few percent of the swing,
and at the deep settings that training picked (5 at slow, 8 at fast) the settled pads go against
the data, so the own step of that setting has no step to take. The bench now keeps that setting's
taps, made from its isolated levels, and prints that it did so. Every other failure of the own step
still stops the bench. The fault then gave 39.25, 80.85 and 30.28 mVppd at 1e-12 at tt, slow and fast
(`signoff sim signoff/sst_tx.toml model --corner X` in copies of the tree with the patch applied,
model estimate on block runs of the extracted output stage), under the 200 mVppd of the row.

Isolated bits in 5-bit blocks for the model
-------------------------------------------

To cut the CPU time of the model's levels, the isolated bits were read in blocks of 1 0 0 1 1
(5 bits a setting against 8), whose falling transition follows three ones instead of two. At slow
and 105 C the deemph bench's isolated bits took 192 CPU s against 357 s, but read up to 0.08 dB
deeper (setting 6, -1.57 against -1.49 dB), more than the 0.05 dB allowed for such a change. With
s15's data inputs swapped, the four runs at tt matched the bits sent at lags of 0 to 205 ps, and the
levels came apart. At tt the model then found its eye open across the whole phase sweep, and at fast
a block had no isolated high bit. On 8-bit blocks the lags of the faulty driver spread as widely
(94 to 481 ps at tt), but every block keeps both its pairs and the model runs to an eye. The model
takes the rows' 8-bit blocks again.

Extraction starved beside the sign-off
--------------------------------------

The landed CI run of 485c1c2 failed one test, test_extracted_outstage_is_within_the_device_limit,
after 3178 s. The test ran `signoff extract` on tx_outstage itself, with a 600 s time-out, and at
nice 19 beside eight busy benches Magic got almost no CPU, so the extraction (about 10 s alone) was
still running when the time-out came. `make extract` now writes build/extracted/tx_outstage.spice
from the drawn layout, .ci/run calls it in the set-up phase at normal priority, `make test` depends
on it, and the test counts that file and fails when it is missing or older than the layout. The
other tests that held a subprocess to a number of seconds (the AMI model's build, klayout in the
layout tests, Icarus in the PRBS test) lost those time-outs too, since each could starve the same
way.

Isolated bits in two transients instead of four
-----------------------------------------------

To save the operating point, lead-in and tail of two transients a bench (about 22 CPU s each),
the isolated bits were read in two transients of eight settings, each from setting 0, against four
of four. On the deemph bench at slow (`signoff sim signoff/sst_tx.toml deemph --corner slow`,
schematic with the extracted output stage) fourteen settings read within 0.03 dB of the four-part
run, but setting 13's low bit moved by 0.34 dB (-4.41 against -4.75 dB at -40 C), because it now
follows setting 12 and not the change from setting 0. Setting 9, still first after setting 0, keeps
its uneven reading (-2.82 and -2.95 dB). That is more than the 0.05 dB allowed for a change made to
save CPU time, so the bench keeps four transients.

Retimed lines' rising and falling edges apart
---------------------------------------------

The line-skew test read 5.5 ps at tt and 11.3 to 11.6 ps at slow, over the 5 ps rule, with the
falling lines ahead of the rising ones at every boundary and fall and trans_b as the earliest and
latest. Each line's final tx_mux2 drives it through an output inverter of P/N 1.6/1.0 um. A wider
PMOS moved the rising lines ahead fast: at 2.3 um the lines were 21.5 ps apart at tt the other way
round, and a narrower NMOS (0.7 um) made it 27.6 ps. At 1.75 um they were 4.6 to 5.0 ps apart at tt
and 8.7 to 9.3 ps at slow, and at 1.68 um 2.1 to 2.2 ps at tt, 2.1 ps at fast and 5.8 to 6.4 ps at
slow (tests/test_driver.py::test_line_skew in copies of the tree, schematic). tx_mux2's output PMOS
is now 1.68 um. At slow what is left is the falling lines' own spread (up to 6.4 ps, data to
fall_b), which the output inverter does not set, so slow stays a listed miss. Every tx_mux2 has the
same output inverter, and the serializer tests then read the line decode and multiplexers at
1.001 mW at slow (against 0.998), just over the 1.0 mW allocation, a new listed miss.

Segment requests skewed for the NAND and NOR pre-drivers
--------------------------------------------------------

On the first inverter pre-drivers every leg of s8 and s4 had its pull-up 18 ps behind its
pull-down at tt, in drive mode and in shunt mode alike, and s15 did not. tx_segctl's pub and pdb
outputs were 2.6 um against 1.9 um for pu and pd, with a wider first stage too, so that the old
pull-down requests could make up for the NOR's slower stack. With a pull-up and a pull-down chain of
the same stages that sizing only moved one request ahead of the other. All four data outputs of
tx_segctl are now 0.75 um into 2.25 um, and the pull-up of s8 fell to 6 ps behind its pull-down,
which the pre-drivers' input inverters take up (setting 0 deck of tests/test_driver.py, tt,
schematic).

Pre-driver crossings spread over the corners
--------------------------------------------

The inverter pre-drivers give every leg the same kind of path for both edges, and the dead time at
one sizing still moves from fast to slow by 16 to 24 ps on the trimmed segments and 9 to 10 ps on
the fixed ones. At slow the fingers' thresholds sit higher on the gate swing, so a finger turns on
later and off sooner. The rules leave 20 ps between 5 ps of overlap at fast and 15 ps of dead time
at slow. The sizes were set in steps on the setting 0 deck at tt, slow and fast (tests/test_driver.py
run in a tuning script, schematic): the turn-off device of every last inverter at 2.0 times the
turn-on strength, then 2.6, 2.3 and 2.16 per cell, and the input inverters moved by 10 to 50% to
line up the pull-up and pull-down of each leg. A pre-driver of s1 of its own at half the s2 size
gave 12.6 ps of dead time at tt and 36 ps at slow, because the minimum widths of its first stages
did not scale, so s1 kept the s2 pre-driver. Moving s15's stagger from the pre-driver's stage a
(fanout 6) to its input inverters took 5 ps off the spread of s15, since its last inverters then see
sharp edges. At settings 16 and 15 the fixed segments also run as a split pair, whose crossing sits
where the other legs hold the pad, and there s2a and s2b overlap by up to 11.2 ps at fast. What is
left is listed in tests/test_driver.py: s1 (17.9 ps) and s4 (16.3 ps) of dead time at slow, and s2a
and s2b (10.5 to 10.9 ps) and s1 (5.9 ps) of overlap at fast (clean-clone run of commit 74d0c6a). The spread shrinks with faster finger-gate
edges, which cost pre-driver power roughly in proportion, and s4's last stage was widened by a
quarter for it.

Shunt edges at slow
-------------------

With the shunt chains balanced (their first two inverters had been strong on the turn-on edge and
weak on the turn-off edge), the shunt of each leg starts and ends within 15 ps of its leg's drive at
tt and fast. At slow the shunt transmission gate sits near vdd/2 with little gate drive, so its
conduction starts late on its gate edge after a pull-up and early after a pull-down, and the
starts of one leg's shunt spread over 43 ps, more than the 40 ps window of the rule. The fixed
segments' shunt also runs ahead of their small drive chains at slow. The listed misses are 29.2 ps
(s2a) and 26.8 ps (s1) of shunt ahead of its leg's turn-off, and 34.9 ps (s4) and 25.6 ps (s8) of
shunt off ahead of its leg's turn-on. A shunt ahead of its leg drives vmid from vddtx through the
leg, so these windows draw charge in the wrong bit, which the ripple row reads.

Pad-edge stagger lost in the segment cells
------------------------------------------

s15 was to be the late half of the pad edge, and its pre-driver's input inverters were set at
fanout 7 and then 8 for it. The pad edge stayed at 48 to 50 ps at tt, because tx_segdrv, with two
transmission gates on each request node against tx_segctl's five, ran 20 ps ahead of the other
segment cells and the slower inputs only caught up with them. The stagger was then put in
tx_segdrv's output inverters at fanout 11 (0.85 um), which gave 62 ps at tt, and the first whole
sign-off run on it closed the lane's eye at slow to 195.9 mVppd and 0.48 UI (0 errors in 140 bits,
model agreement 113%). The slow request edges went into the skewed last inverters of the s15
pre-driver, whose turn-on then lagged its turn-off, so a one-bit pulse of s15 lost 136 ps at slow
(driver deck on the calibrated codes 52/52, PRBS7, crossings 0.184 UI apart). The stagger now sits
in tx_segdrv's first inverter after each row, with 2.25 um outputs that keep the edges sharp. The
pulse keeps its width, but the staggers that gave 54 to 64 ps at tt left 0.05 to 0.105 UI of
data-dependent jitter at slow (0.034 UI at the 15 to 30 ps kept), so the pad edge is 52.2 ps at tt,
79.7 to 80.4 ps at slow and 36.5 ps at fast, a listed miss at every corner.

Supply ripple after a one-bit run on the inverter pre-drivers
-------------------------------------------------------------

The first whole sign-off run on the inverter pre-drivers missed the ripple row at slow and 105 C
(11.66%) and at tt and -40 C (10.01%) on the balance table of the NAND and NOR pre-drivers. At both
points the lowest bits were transitions after a one-bit run of non-transition bits (histories 1001
and 0110), 10 to 11.7% under the mean. The shunts now start and stop with their legs, where they had
overlapped both edges by 30 to 60 ps, and that overlap had drawn charge from vddtx into vmid in
exactly those bits. A table regenerated on the new pre-drivers (make balance-table) took the nominal
track from code 12 to 11 and gave 10.64% at slow and 105 C (signoff sim supply --corner slow), still
over. A transition after a non-transition bit is the class that draws least at every point, so
tx_balance's arming NAND now has a 0.45 um PMOS on held in place of 0.9 um. The bleed then turns off
later on a transition after a non-transition bit and nowhere else, and the table was regenerated
once more on it (nominal code 11, strong 15, weak 11). The ripple is now 7.49 and 8.63% at tt, 6.73
and 8.10% at slow and 7.40 and 5.72% at fast, at -40 and 105 C (signoff sim supply at each corner,
extracted output stage). The strong track takes its largest code, 15, so a stronger deficit there
would need a wider leg set.

Isolated levels after a setting other than 0
--------------------------------------------

The isolated bits were tried in two transients of eight settings in place of four of four, with
the pads' delay found for each group of four blocks, to save a parse and an operating point on each
run (0.59 to 0.63 times the CPU). Setting 13's low isolated level moved by 0.30 dB at slow and
-40 C, and by 0.039 dB at slow and 105 C. While vmid settles, an isolated level follows the setting
ahead of it: setting 13 read -4.747 dB after setting 0 and -4.451 dB after setting 12. The runs
stay at four, each starting from setting 0.

B-source PWL carried on past its last point
-------------------------------------------

The first B-source versions of the isolated bits' data lines and of the lane's aggressors wrote the
PWL's corners as `v = pwl(time, ...)`. ngspice's pwl() of a B-source carries the slope of its last
segment on past the last point, where a PWL source holds its last value, so a line whose last corner
ended an edge ran on to -52.8 V in a test deck. sst_tx.lines.held_pwl now adds a point one second
after the last that holds the last level, and a test runs each B-source beside its PWL source in
ngspice.

Channel load without hold sources
---------------------------------

Stepped hold levels, which let s8's drive and shunt states share a deck, made drivestate.circuit
pass the stepped sources to every load's lines(). The lane's channel load and the IBIS loads take
only vdd, so the lane's step runs stopped with a TypeError. The stand-in lane tests caught it before
any bench ran on it. circuit now passes hold sources only to a load that has them.

Comparator decisions under a looser reltol
------------------------------------------

reltol=2e-3 on the zcal loop held every code, impedance and offset at all 16 points, but at tt
mismatch sample 4 the pull-down walk flipped one decision earlier (loop time 3.83146 against
3.72907 us), and only the RTL's halving of the two flip points kept the code at 22. On the offset
staircases it moved the high comparator's offset by 0.21 mV at slow and 105 C and stopped the bench
at slow and -40 C and at fast and 105 C. tx_comp regenerates from near balance, where the tolerance
moves its decision time by up to 10%. Every tx_cal deck keeps the default tolerances.

Held states ringing under looser tolerances
-------------------------------------------

The held tx_driver decks take 200 ps steps, on which the trapezoidal rule leaves about 0.25 mV of
point-to-point ringing on the pads. reltol=2e-3 or trtol=14 grew it to about 6 mV, and the settle
check of the 3 ns states failed at slow and -40 C (2.11 mV late in a hold). The held decks keep the
default tolerances and take noopiter, which reaches the same operating points, because the plain
Newton pass from zero fails on every tx_driver deck and gmin stepping finds the point either way.

s8's two states in one deck, shunt first
----------------------------------------

With s8's shunt state ahead of its drive state in one deck, the drive state started from the shunt
state's vmid and read 0.07 mV off at tt and -40 C (4.75 mV at the end of a 3 ns hold in the deemph
bench, which failed its settle check). The drive state now comes first, straight after the start
state as in its own deck before, and the hold levels step to the shunt load's with the shunt state.
Both states then read within 2 uV of their separate runs.

Lane eye at fast under reltol=2e-3
----------------------------------

reltol=2e-3 on the lane deck moved the eye by -0.63 mV at tt and +0.15 mV at slow, but by -1.58 mV
at fast (-1.15 mV with chgtol=1e-13), over the 1 mV allowed, for 0.92 times the CPU there. The lane
keeps the default tolerances. The front run's duty-cycle figure moved by 0.07 to 0.25 ps under any
change of its deck, a 1.6 ns shift of the reset included, so the front and step runs keep theirs.

Shunt-gate chains over their allocation on the strong track
-----------------------------------------------------------

The energy bench now splits the driver's vdd by the PMOS currents of the pre-drivers. At tt, on
zqcal's codes 26/21 and the strong track, with the extracted output stage, it read 7.968 mW for the
shunt-gate chains over 32 bits, against the plan's 3.0 mW and the 4.789 mW that `make driver-power`
gives on the fixed codes 25/20 and the nominal track. That reading came from device currents written
as their last value (Energy split from device currents written as their last value below). Read
through the transient and through a meter on the pre-drivers' supply it is 6.820 mW, still over
the plan. At setting 16 the strong track shunts on s8,
s4, s2a and s1, the nominal track on s8 and s4 only, so the fixed pre-drivers' shunt chains of
s2a and s1 switch as well. benches/driver_power.py with ``--pu 26 --pd 21 --track strong`` on the
extracted output stage (SST_TX_DRAWN=1) reads 7.613 mW over 127 bits, which places the cause in
the track and not in the energy bench's reading. No fix has been made: the shunt-gate tapers are sized
for the shunt edges of tests/test_driver.py, and the energy row (11 pJ/bit) is met at 9.684 pJ/bit.


Supply ripple row: tx_balance by class
--------------------------------------

tx_balance was rebuilt as one leg set a bit class, switched by the class lines (Segment logic,
Supply balance). Each attempt below was judged on the balance table's runs (``make balance-table``,
benches/balance_table.py on a snapshot of the cells, extracted output stage, setting 16, 127 bits of
PRBS7, codes 0 and each class alone at code 15 at each of the seven points, 28 runs), which
predict each bit's charge at any codes from the bleed's linear step.

The first code stage was a NAND2 of the shared node and the code bit, as in the bleed keyed on
trans_b. With the chain's other polarity that left every leg of a set with code bit 0 conducting on
every bit, and at codes 0 the supply bench at tt and 25 C read a mean charge of 6.95 pC against
3.41 pC at codes 15. The code stage is now a NOR2 of the shared node and the inverted code bit.

The second cell, sized for its own loads, switched a leg 53 to 85 ps ahead of s8's shunt NMOS gate
(class line to gate at fast and -40 C, tt and 25 C, slow and 105 C, in copies of the supply deck
cut to 12 ns), and its turn-off came 31 to 63 ps earlier than its turn-on. The legs then ran ahead
of the bits they serve, and of a steady_trans leg's charge 3% (fast, -40 C) to 35% (slow, 105 C)
fell in the bit before. The table predicted 11.75% at tt and -40 C, 10.32% at tt and 105 C and
12.38% at slow and 105 C, with 4.79 to 9.73% at the other points, and at tt and 25 C the
steady_trans and steady_steady codes were at the top of the range (15, 15, 4).

Seven resizings of the chain's two inverters after the select gate and of the last two stages were
tried in the cut decks before the third cell. Halving the last two stages (fanout 2 and 3, as the
shunt path's) evened the two edges but made the turn-on 20 to 36 ps faster, because the NOR2's
series PMOS then drives less. L = 0.26 um on both inverters made the legs 34 to 78 ps late, on the
first alone the turn-off came 55 to 96 ps before the turn-on, and narrower devices at L = 0.13 um
added only 20 to 39 ps. The third cell (kept) has the halved last stages, the first inverter at
1.2/0.5 um and L = 0.26 um and the second at L = 0.2 um. Its legs turn on 3 to 9 ps ahead of the
shunt gate at the three corners, their turn-off lags the class line by 13 to 28 ps more than their
turn-on does, and 85 to 98% of each set's charge falls in its own class. The table predicts 3.26
to 7.41%, the largest at tt and -40 C and at slow and 105 C, which share the nominal track's codes
(11, 12, 3). At its own best codes tt and -40 C alone would read 3.12% (8, 9, 3) and slow and
105 C 7.04% (12, 13, 4), so the two corners of one track pull its codes apart.

``signoff sim signoff/sst_tx.toml supply`` on the third cell and its table (extracted output stage)
read 7.42% and 4.04% at tt and -40 and 105 C, 6.07% and 7.52% at slow and 4.38% and 3.91% at fast,
and the whole run of commit 1c71205 gave the same figures. The same bench
at tt and -40 C on the tree before this change (bleed keyed on trans_b, its own table), run beside
the new one with the run store off, read 7.49% in 169 CPU s against 7.42% in 175 CPU s.

The planted fault (tests/faults/ripple_bleed_on_trans.patch, the select gate fed from the class line
itself) was applied to a copy of the table's cell snapshot and the supply bench run at tt and
-40 C on the table's codes: 25.09% against 7.42%, class charges 5.805, 5.177, 3.906 and 3.766 pC
(transition after transition, transition after non-transition, non-transition after transition and
non-transition after non-transition).

Energy split from device currents written as their last value
--------------------------------------------------------------

The energy bench's split of the driver's vdd (pre-driver data chains 1.456 mW, shunt-gate chains
7.968 mW, the rest 1.612 mW in the landing before this one) came from PMOS drain currents that the
lane deck wrote with wrdata but never saved, so each vector held its value at the end of the
transient at every time point and the window means were that one instant. The lane deck now saves
every device quantity it writes ahead of the transient, and the bench refuses a set of device
currents that never changes over the record. Read through the transient, the channel currents of
the pre-drivers' PMOS on vdd summed to 11.6 mW against the 11.21 mW that the whole of the driver's
vdd delivered, because a channel current also carries the charge that the drain's well junction
hands back to vdd. An inverter of 8/4 um into 5 fF at tt showed the same: 28.2 uA of channel
current against 21.6 uA from its supply. The bench now reads each block's supply current through a
1 mohm resistor in series with its supply pins in the deck's copies of tx_driver and tx_top (a 0 V
source there left the lane deck without an operating point), and uses the channel currents only to
share the pre-drivers' current between their shunt-gate and data chains. At tt on zqcal's codes
26/21 and the strong track (``signoff sim signoff/sst_tx.toml energy --corner tt``, 32 bits,
extracted output stage) the pre-drivers take 9.572 mW, of which 6.820 mW falls to the shunt-gate
chains and 2.752 mW to the data chains, against the plan's 3.0 and 2.5 mW. benches/driver_power.py
saves its device currents and has a source of its own on the pre-drivers' vdd, but its shunt-gate
figure (4.789 mW on the fixed codes, 7.613 mW on 26/21 and the strong track) is still the sum of
channel currents and holds the junction charge too. It was not changed.

Planted ripple fault read the clean design's runs
-------------------------------------------------

In the first clean-clone run with fault_ripple listed (commit a781ebd) the fault was not caught.
Its patch changes cells/tx_balance.sch, but signoff runs a fault in a copy of the project with the
spec phase's build/ copied in, and the benches read the cells from build/netlist, so the copy still
simulated the clean tx_balance, and the run store handed it the spec phase's six supply runs (14
CPU s made, 1,376 s read). The fault now runs ``make netlists`` after its patch, and in the run of
commit 1c71205 it read 24.87 to 33.62% at the six points against 3.91 to 7.52% clean.

Replica operating points on a false solution
--------------------------------------------

The first ``make track-check`` after the strong bound moved to 0.592 vdd stopped at tt and 25 C
with "shunt row 29/22: the pin moves with the bound select". zq_pu at 29/22 read 721.622 mV in the
run against the weak bound and 727.682 mV in the run against the strong one, although tx_zqref and
tx_replica share only the ideal supplies. fast at 105 C did the same at 15/19 (753.830 against
745.540 mV). The replica deck solves its operating points with ``.option noopiter``, and with
ngspice's default sparse solver gmin stepping ended on points that are no solution: in the bad
points the inner node of an rppd leg sat at exactly 1.0, 0.25 or 0.125 V while 2.44 mA flowed the
other way through its end resistance. The decks of the nine track-check points were run again by
hand (2,034 operating points, main rows and shunt rows, schematic). The committed setting left 6 of
them 3.4 to 10.2 mV off, reltol=1e-4 left 5 others off, plain Newton without noopiter found none
off at twice the CPU, and noopiter with ``.option klu`` found none off at the CPU of the committed
setting, every row equal to the plain Newton run to the printed 1 uV. The replica deck now runs
with KLU. The replica tables written with it differ from the committed ones only in the new strong
tap, so no committed table held a false row.

Fast within the comparator offset of the strong bound
-----------------------------------------------------

With the strong bound at 0.592 vdd tt takes the nominal track at 25 and 105 C (4.2 and 2.9 mV above
the bound, track check on the schematic), and its setting 16 reads 0.28 dB from nominal there. The
fast points sit 3.4 mV (-40 C) and 5.8 mV (105 C) below the bound, against 12.1 and 14.5 mV with
the bound at 0.599 vdd. A bound counts only where both comp_swap polarities agree, so an offset
larger than those margins splits the polarities and leaves fast on the nominal track, whose setting
16 reads 0.63 dB from nominal. The logic bench shows it on the fast replica table at +8 and -8 mV,
where bring-up ends on track 0, and the ten tt mismatch samples of the zcal bench put the shunt
step's comparator offset at -5.0 to 8.9 mV. No bound that is a fixed fraction of vdd separates the
tt and fast points by more, since they are 6.1 mV apart in zq_pu. No fix yet: a split at the strong
bound that takes the strong track would keep fast right at any offset, but it also puts tt parts
with a large offset on the strong track, whose balance codes are fitted only at fast, so it needs
the shunt step's handling of offset and the balance fit changed together. Mismatch at fast has not
been simulated.

Energy averaged over two words
------------------------------

The energy bench averaged tx_top's supplies over two clk_word periods, bits 8 to 39 of the pattern.
Those bits hold 12% more bleed units a bit than the PRBS7 period and 5% more class-line toggles, and
a shift of 4 UI moved the bleed term from 6.84 to 8.66 units a bit, so the figure depended on where
the window fell in the pattern. The bench now averages eight clk_word periods, 128 bits, which hold
a whole PRBS7 period and one bit more, and prints the count (bits = 128). On the three-set tx_balance
with tt on the nominal track (codes 26/21, balance codes 11, 12, 3) that gave 9.03 pJ/bit in
1,414 CPU s (``signoff sim signoff/sst_tx.toml energy --corner tt``, five runs made), against
356 CPU s for the two-word bench.

Gated balance legs load their shared node by the code
-----------------------------------------------------

tx_balance now holds two leg sets, and each leg's code select passes the set's shared arm node only
while its code bit is high, so a leg at code 0 never switches. The arm node's load then grows with
the code (about 20 fF at code 0 to 50 fF at code 15, by estimate). The first chain for it kept the
three-set cell's stages and added an input inverter onto the arm node, and ran 40 to 71 ps behind
s8's shunt NMOS gate at tt and 25 C, because trans_b is a far heavier line than a class line and the
NOR2 code stage it replaced had been part of the tuned delay. A 3.4/1.7 um input inverter at
L = 0.15 um then met the shunt gate within 7 ps at code 15, but a lone leg 0 turned on 42 ps ahead.
The kept chain has a strong input inverter (6.8/3.4 um at L = 0.13 um) with the delay moved ahead
of it (1.2/0.9 um at L = 0.24 um and 2.4/1.2 um at L = 0.26 um). The steady set at code 15 turns on
-3.4 to +3.5 ps and off -1.3 to +4.0 ps from the shunt gate at tt and 25 C, 0 to +10 ps at slow and
105 C and -4 to 0 ps at fast and -40 C, and leg 3 alone (code 8) comes 5 to 13 ps earlier. All of
these come from copies of the supply bench's deck cut to 30 bits (12.2 ns), extracted output stage,
24 sizings in all. The trans_steady set's timing was measured only on an earlier sizing (50 to 54 ps
ahead of the nearest shunt gate edge).

trans_b late behind a seventh line inverter
-------------------------------------------

With the steady set of tx_balance on trans_b, that line carried seven 1.0/0.8 um line inverters
against six on every other line. At tt trans_b crossed 6.1 ps after fall_b at settings 1, 8 and 16
(against 2.1 to 2.2 ps before), over the 5 ps of tests/test_driver.py::test_line_skew, and s8's shunt
turned off 20.7 ps after its leg turned on, over the 20 ps of test_shunt_edges. tx_segdrv carried a
load inverter on trans_b only so that the line would see six, and tx_balance's line inverter now
takes its place. With it removed the lines fall within 1.8 to 2.2 ps at tt and the latest shunt
turn-off is 12.4 ps (schematic). Both tests were briefly listed as misses at tt and pass again.

Shunt step failed on a split at both bounds
-------------------------------------------

With the strong bound at 0.599 vdd and 10 mV of comparator offset on the slow replica table, the
shunt pin at codes 52/52 sat 9.4 mV below the weak tap and 5.0 mV above the strong one, so the two
polarities disagreed at both bounds. zqcal treated every such split as a comparator or tap that
ignores its input and failed the step, and bring-up ended in the error state. Any offset above
half the distance between the bounds (11 to 12 mV) gives that split on a working die. zqcal now
takes the nominal track on a split at both bounds whose direction matches the order of the two
flip points that the pull-up step found on the same comparator (at least two codes apart), and
fails only where the offset can't explain the split, as a comparator stuck through the step does.
The logic bench runs the old tap and offsets up to 12 mV on the four tables (commit 31f2d13), and
the old rule is planted as zqcal_split_bound_fails.

Calibration step ending on the last cycle of its time-out aborted
-----------------------------------------------------------------

seq tested the time-out of the pull-up and pull-down steps ahead of the step's end, so a step that
ended on the last cycle of its time-out was aborted as timed out, while the shunt step already let
it pass. The step's end now wins in every calibration state. The logic bench runs the pull-up and
pull-down steps with time-outs that end on their last cycle (513 and 128 cycles, which pass) and
one cycle earlier (512 and 127, which time out).

Pull-down step out of range at slow with a large comparator offset
------------------------------------------------------------------

On the slow replica table the pull-down pin at code 63 sits only 11.74 mV below tap_lo, so a PMOS
comparator offset above that in one direction leaves one flip point of the pull-down step outside
the code range, and bring-up ends in the error state (STATUS 0x6022, codes 32/32). The tt mismatch
samples measured offsets up to 11.8 mV. This is a range limit of the replica legs and the driver
code at slow, and no fix is built. The logic bench runs it as a case whose failure must be flagged
(ZQ calibration, Shunt track step).

AMI_Init lost the post-cursor
-----------------------------

The fractional delay of the post-cursor returned 0 wherever the sample index less the lag fell
between -1 and 0, where linear interpolation still gives weight to x[0]. On a 1 ps grid each lag of
(1 + delta) UI is a whole number of samples, but at settings 6, 9, 10, 11 and 15 it rounds to just
over it (550.0000000000001 at setting 9), so the whole post-cursor fell on the sample that was
dropped. On 2.5, 5 and 10 ps grids most settings lost 20 to 100% of it. AMI_GetWave was right,
because its history keeps earlier samples ahead of x[0], and the only test used setting 12, whose
lag of 508 samples is exact. The lag is now split once into whole and fractional samples, and
AMI_Init and AMI_GetWave share one two-sample delay. tests/test_ami.py compares the two at every
setting on the four grids (worst difference 1.1e-16, against 0.242 on the 1 ps grid before).

AMI model aborted or ran on bad input
-------------------------------------

A bit time of 400 (a units slip) or a sample interval of 1e-22 s asked for a history of 10^14 or
more samples and threw std::bad_alloc, and AMI_GetWave with wave_size -1 threw std::length_error,
both through extern "C", which aborts the simulator. The parameter string was searched for
"(tx_setting", so garbage, an empty string, a misspelled key and a wrong root all ran as setting 0,
and an unbalanced string or a repeated key ran too. Every entry point now catches every exception
and returns 0 with a message, the grid and the sizes are checked against stated ranges, and the
parameter string is parsed as a tree in which only the root sst_tx_ami and one tx_setting are known.
The new bad-input tests failed 50 of 84 cases against the old library, and six of them aborted the
test worker.

Crossings of a touch and of a flat stretch
------------------------------------------

wave.crossings took a touch of its level from above as two crossings and one from below as none,
timed a crossing on a flat stretch at its end when rising and at its start when falling, and passed
NaN values and a time axis that runs backwards. It now raises on both, finds no crossing for a touch
and times a flat stretch at its middle either way. A repeated time point is still a vertical edge,
because the square-wave records of tests/test_clocks.py start with two points at t = 0. The old and
the new function were run on the same arguments in every test module that calls them (1,699
calls), and no count or time moved.

Supply windows placed a bit off without an error
------------------------------------------------

supply.windows wrapped the data line's phase into plus or minus half a UI, so a lag over 200 ps
would have moved every window by one bit without an error. It now raises outside -10 to 200 ps; the
10 ps below zero allow for a line with no delay of its own, whose mean crossing can round a hair
early. The lag is 91 ps at tt and -40 C and 126 ps at slow and 105 C, and supply_ripple gave the
same figures at tt and -40 C and its three mismatch samples before and after the change. A lag of a
whole UI or more still aliases onto the placed range, because windows sees the line's phase only
modulo a UI and not the bits sent.

Open shunt copy taken for the weak track
----------------------------------------

The shunt step compared only zq_pu with the two bounds. An open shunt copy leaves zq_pu where the
pull-up step put it, at 3/4 vdd and above the weak bound, so bring-up passed on the weak track. The
step now makes two more decisions on the PMOS comparator, zq_pd against tap_lo in both polarities,
and fails unless both read above. A working copy holds zq_pd 151 to 212 mV above tap_lo at the codes
found on the four replica tables, and an open one holds it at the pull-down balance, 0.6 to 1.7 mV
below the tap. With the check, each of the logic bench's 24 open-copy runs (four tables, offsets
of 0 and 8 mV either way, a bring-up and a recalibration) ends with cal_fail (commit d7b5481). On a
copy without it, all 24 ended with the driver on and cal_done. At tt and -40 C the zcal bench found the same codes, track and impedances with the check
on transistors, and its loop grew from 3.73 to 3.93 us.

Replica model slow on its own table
-----------------------------------

The replica model of the logic bench computed the comparator's input in an always @* block, which
put its table arrays (64 rows a step and a 64 by 64 window a pin) in the sensitivity list. Icarus
then took 6.7 s for one zqcal search of zqsearch_tb (7.8 us of simulation), and
tests/test_zqsearch.py took 578 CPU s in the CI run of commit 5141962. The block now lists its
control inputs and the taps, and a counter that moves after each table load stands for the arrays.
One search takes 0.1 s, the logic bench 109 against 175 s with the same output line for line, and
tests/test_zqsearch.py 7.8 CPU s. The bench with zqcal_split_bound_fails planted still reads 10
failures.

Pull-up copy balanced against a tap of the wrong supply
-------------------------------------------------------

tx_zqref took both comparator taps from one string on vdd, while the pull-up copy hangs from vddtx.
At balance the copy dropped vddtx - 3/4 vdd, so zqcal trimmed it to 600 x (vddtx - 0.75 vdd) /
(0.75 vdd) ohm, which is 200 ohm only when the two supplies are equal. Every bench held all four
supplies at one value, so nothing showed it. With vdd and vddtx at opposite ends of their range
the zcal bench found (schematic, commit 9d0725d):

- vdd 1.26 V and vddtx 1.14 V: the pull-up search ran out of the top of the code range at tt, slow
  and fast, and the bring-up ended in the error state with the driver off.
- vdd 1.14 V and vddtx 1.26 V: codes 3 / 25 on the strong track with the pull-up at 64.2 ohm at tt,
  11 / 52 with 66.9 ohm at slow, and at fast the search ran out of the bottom of the range.

The shunt step's bounds were fractions of vdd as well, so the track moved too. tap_hi now comes
from its own string of four units on vddtx and tap_lo from one on vdd, and each bound is a node with
rhigh to vddtx, vdd and vss that moves as the bridge's zq_pu does at the bound's shunt ratio. With
equal supplies every tap but the bounds reads as before to the microvolt, and the bounds moved by
-0.21 to +0.11 mV. The six rows of the zcal bench with the supplies apart now hold at every corner
(pull-up 48.4 to 50.7 ohm, pull-down 48.4 to 51.0 ohm, driver on in every run).

The track check with the supplies apart then failed two of its six new points, which no bound of
this kind can serve (*ZQ calibration*, Track check). At fast with vdd at 1.14 V and vddtx at 1.26 V
the step picks the nominal track and setting 16 reads 0.54 dB from nominal, and at tt with vdd at
1.26 V and vddtx at 1.14 V it picks nominal at 0.344 dB, just outside the 0.33 dB tolerance. No fix
is built for these.

Supply ripple into the channel from a one-sided stagger
-------------------------------------------------------

Once the supply bench drove the channel, as the lane does, the ripple row missed at slow: 12.80% at
105 C and 11.83% at -40 C (extracted output stage, balance codes fitted into 100 ohm across the
pads, which gave 7.04% at slow and 105 C). Each bit's charge followed whether the next bit was a
transition, 4 to 6% either way into the lumped load and up to 9% into the channel, and a lookup on
the bit before, the bit and the bit after left 4.8% of the 12.8%, where one on the last four bits
alone left 7.7%.

The cause was the s15 stagger. The first inverter of each tx_segdrv request had a 0.45 um PMOS
against a 0.15 um NMOS of 0.2 um length, so it delayed only the rising request edge (by 40 ps at
tt and 67 to 84 ps at slow against the falling one). At every transition the falling pad's s15 then
switched with the early segments while the rising pad's s15 came 110 ps later at slow, so both
pull-ups of s15 were off for that time, the vddtx current fell to nearly zero ahead of each
crossing and both pads sank together (the common mode dipped from 0.57 to 0.27 V into 100 ohm). The
gap sits across the window boundary, and into the channel the common-mode dip also travels down the
line and comes back from its far end.

The PMOS is now 0.25 um, as weak as the NMOS, so each request is late on both edges and both pads'
s15 switch together. With the balance table fitted again into the channel (codes 9, 2 on the
nominal track, 13, 1 on the strong one and 11, 3 on the weak one) the row reads 4.29 to 6.23% at
its six points, 4.14 to 5.11% in the three tt mismatch samples of supply_ripple_mismatch, and 4.18
to 6.21% and 3.95 to 4.57% in three samples each at slow and fast (signoff sim supply at the three
corners, extracted output stage). The slow pad edge moved from 79.7 to 80.4 ps to 75.5 to 75.8 ps, inside
its window, and the lane kept its figures (eye at slow 421.4 mVppd and 0.803 UI, the model's eye at
1e-12 334.4 against 345.2 mVppd, an estimate). The rising requests of tx_segctl still lag their
falling ones by 10 to 41 ps, which no row reads now.

The runs above held each quiet aggressor pin through 50 ohm at vddtx/2, a second channel load
beside the lane's own. The supply bench now takes the lane's load, with 100 ohm across each end of
both aggressor pairs, and the table was fitted again on it. The weak track's codes moved from 12, 4
to 11, 3, and the row from 5.76 to 6.23% at slow and -40 C, the most at any point. The 12.80 and
11.83% of the miss were taken on the first load, and the figures after the fix on the lane's.

IBIS buffer file behind the circuit
-----------------------------------

ami/sst_tx.ibs was written once, when the IBIS-AMI model was added, and ``make ibis`` was not run
again while the pre-drivers, the segment logic and the s15 stagger changed. Its tests read only the
file's syntax, its IBIS limits and its header codes, so nothing failed. A comparison with fresh
tx_driver edge runs (schematic with the extracted output stage) found every V-t column 533 to
596 mV off at its worst point already on the tree before the s15 request inverters were weakened.
On the current circuit the file's edges cross 180 to 300 ps later than the circuit's, its rising
ramps are 6.8 to 10.4% longer, and its slow falling ramp is 98.9 ps against 117.3 ps, which the s15
change brought.

tests/test_ibis.py now runs the edges at each corner and fails when a ramp lies more than 1% from
the file's or a V-t column more than 5 mV from it, and the file was written again by ``make ibis``.
The I-V tables and C_comp, which moved by at most 0.3 fF, are not compared.
