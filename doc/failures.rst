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
cold. This is the case of the design review's shunt-gate finding, and neither of its fixes (a
boosted gate drive or a shunt trim) is built yet.
