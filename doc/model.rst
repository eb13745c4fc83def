Transmitter and channel model
=============================

txmodel (sst_tx/txmodel.py) is a peak-distortion and statistical model of the driver and the
channel. It carries the voltage and timing budget, picks the de-emphasis setting and the worst
aggressor phase for the lane, and is held against the transistors on the lane's own bits. Its
parameters come from block runs that benches/lane.py makes at the corner it runs, so nothing is
carried over from another corner or another bench.

Parameters
----------

The block runs are short. Each one feeds its block through the lane's own bench sources and loads
it with its next stage.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Run
     - What is simulated
     - What the model takes
   * - codes
     - tx_replica and tx_zqref at every code (sst_tx.replica), then zqcal in Icarus on that table
       (sst_tx.zqsearch)
     - pull-up and pull-down codes for every other run
   * - front
     - tx_top without its driver, with tx_driver's input stage on the eight lines, one word held on the
       RTL register
     - the register clock's phase, the first bit's delay to the data line, the even and odd UI of data
   * - step
     - tx_driver at setting 0 into the channel, its lines driven with eight ones after zeros and back
     - the differential pad step (mean of both edges), the pad swing, edge and common mode
   * - own step
     - the same run at the setting that training chose
     - that setting's own pad step, which replaces its taps
   * - levels
     - one operating point of tx_driver into the channel for a transition bit, then one transient
       of 0011 data into 100 Ω that steps through settings 1 to 16 (the deemph bench's isolated-bit
       run)
     - the transition level, and for each setting the level of an isolated non-transition bit at
       mid-UI over the transition bit before it, both polarities averaged
   * - channel
     - .ac of channel/channel.spice with every port terminated, 100 MHz steps to 40 GHz
     - SDD21 and SDD11 of the victim, and each aggressor's far-end crosstalk

Equations
---------

The far end is matched, so the pad voltage reaches it through S21 / (1 + S11) whatever the
driver's impedance is. We filter the pad step through that transfer function to get the far-end
step g(t), and a pulse of one UI is g(t) - g(t - T). A bit of sign d(n) sends c0 d(n) + c1 d(n-1)
at the pad, with c0 and c1 from the transition level Vt and the non-transition level Vs of the
setting::

   c0 = (Vt + Vs) / 2        c1 = (Vs - Vt) / 2

so the symbol response is h(t) = c0 p(t) + c1 p(t - T). Vs is the level of an isolated
non-transition bit at mid-UI, not the settled level of a held state. A shunt gate that turns on late
leaves a one-bit run only half shunted, so the held state reads deeper than the bit that follows a
transition. In the deemph bench at slow and -40 °C, for example, setting 16 read -3.8 dB at mid-UI
against -6.1 dB held. This takes every segment to switch with the setting-0 step. The shunted and
split segments have gates of their own, and at slow they switch about 130 ps later than the driving
segments and for only about half a UI. At the chosen setting we
therefore use its own pad step, normalised to run from 0 to 1 with time from its zero crossing. That
step already holds the transition bit, the post-cursor and the first UI of a non-transition run, so
with its far-end response g_k(t) a bit sends h(t) = Vk (g_k(t) - g_k(t - T)), where Vk is half the
own step's settled swing and not Vs. When the own step is exactly the taps' sum, the two forms give
the same response. The serializer's even and odd UI differ
by the duty-cycle distortion of the data line, and we keep one symbol response for each. The aggressors are
the bench's sources, with the victim's own pad step and swing at their pads, and their symbol
responses come from the crosstalk transfer functions in the same way.

For a sampling phase, the cursors are the symbol responses sampled one UI apart. The worst-case
eye is the main cursor less the magnitude of every other cursor, victim and aggressors, in both
parities. The crosstalk-only closure is twice the aggressors' part of that sum at the eye centre.
The statistical eye treats every other bit as an independent, equally likely +-1 symbol, adds
1 mV rms of Gaussian noise at the receiver and 1.5 ps rms of Gaussian random jitter of the
sampling phase, and finds for even bits and for odd bits, each on its own, the contour where the
error probability is 1e-12. The eye height at a phase is the lower of the two, so every bit meets
1e-12 and not only the average of the two parities. The model bench prints both
(model.eye_height_1e12_even_mv and model.eye_height_1e12_odd_mv). Cursors under
0.3 mV are lumped with the noise into one Gaussian. These rates are estimates under those stated
noise and jitter figures, and no transient run can confirm them.

Training takes, for every setting, the aggressor phase (in 1/16 UI steps) that closes its
worst-case eye most, scores the setting by its statistical eye height there, and keeps the highest.
The chosen setting then gets its own step run, and its worst aggressor phase and every figure are
found again with the own step. A step run for every setting would cost about 50 CPU s each at slow,
so the choice itself is made on the taps. Where the own step's settled pads go against the data
(a driver that does not follow its lines), there is no step to take, and the chosen setting keeps
its taps.

The lane
--------

The lane bench makes the same runs and the same choice. The own step run of the chosen setting also
gives the driver's delay from the data line to the pads there, which moves by about 100 ps between settings, and
that places the aggressors at the model's phase. After the transistor run it aligns the pads and the far end
on the bits sent, measures the aggressor phase it really got, and has the model build the far-end
waveform for exactly the victim and aggressor bits of the run. Both eyes are measured the same way
on the same bits, and the model's error is their difference over the transistors' eye height.

The lane also runs the IBIS-AMI model on the same bits. It writes the parameter file of the
corner's model (sst_tx/amiparams.py), builds the library with ``make ami`` into its run folder and
loads it in pyibis-ami. The victim's bits go through AMI_GetWave and then through the setting-0 pad
step's far-end response, the aggressors' crosstalk for their bits is the model's, and the error of
that eye against the transistors' is lane.ami_eye_error_pct. The AMI model's post-cursor is delayed
beyond one UI by the amount that fits the setting's own pad step, so it follows the own-step model
within about 2% (sst_tx datasheet, section IBIS-AMI model).

Plots
-----

doc/training_tt.png shows the model's eye height at each setting and doc/bathtub_tt.png its error
probability against sampling phase at the chosen setting, both from a run of the model bench at
tt. doc/eye_tt.png is the lane's eye from `make lane` at tt, on the schematics with the output
stage extracted from its layout (140 bits compared, the same figures as the lane bench in the whole
run).

Every corner
------------

A whole signoff run on a clean clone of the landing ran the model and lane benches at all three
corners, on the schematic with zqcal's codes at each corner. The model's figures are estimates
with the same stated jitter and noise, and each lane compared 140 bits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setting, phase
     - Model at 1e-12
     - Lane eye
     - Model against lane, same bits
     - Lane CPU
   * - tt
     - 10, 0.44 UI
     - 378 mVppd, 0.767 UI
     - 512 mVppd, 0.864 UI
     - 4.5%
     - 1175 s
   * - slow
     - 11, 0.44 UI
     - 344 mVppd, 0.750 UI
     - 337 mVppd, 0.774 UI
     - 31.6%, over the 20% limit (model 444 mVppd)
     - 1100 s
   * - fast
     - 9, 0.5 UI
     - 412 mVppd, 0.761 UI
     - 594 mVppd, 0.865 UI
     - 5.7%
     - 1263 s

That run used the tap model at every setting. The model was optimistic at slow, because there the
shunted segments switch later and for a shorter time than the driving ones (doc/failures.rst). With
the own step of the chosen setting, one lane run a corner under signoff
(``signoff sim signoff/sst_tx.toml lane --corner CORNER``, schematic, 140 bits each) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Setting, phase
     - Model at 1e-12
     - Lane eye
     - Model against lane, same bits
     - Lane CPU
   * - tt
     - 10, 0.5 UI
     - 379 mVppd, 0.739 UI
     - 512.4 mVppd, 0.852 UI
     - 6.4% (model 479.5 mVppd)
     - 840 s
   * - slow
     - 11, 0.5 UI
     - 292 mVppd, 0.704 UI
     - 342.9 mVppd, 0.766 UI
     - 18.5% (model 406.2 mVppd)
     - 744 s
   * - fast
     - 9, 0.5625 UI
     - 407 mVppd, 0.731 UI
     - 600.6 mVppd, 0.859 UI
     - 7.7% (model 554.4 mVppd)
     - 908 s

The own step lowers the model's eye at slow by about 50 mVppd at 1e-12. It is still optimistic
there, because in a run of transitions the shunted segments sit with every gate off for about half of
each UI, and no sum of symbol responses follows that. At tt and fast the model reads low.

Planted faults
--------------

One planted fault aims at the model's eye height. tests/faults/s15_data_swapped.patch swaps data and
data_b on s15's segment logic, so s15 pulls against the other segments and about 2/32 of the swing
is left. On the full-rate decode the model bench printed 15.6, 19.5 and 33.3 mVppd at 1e-12 at tt,
slow and fast in the fault check of a whole run. On the retimed lines the isolated bits of the
faulty driver give levels, and at slow and fast training picks a deep setting (5 and 8) whose own
step has its settled pads against the data. That setting then keeps the taps of its isolated levels,
and the bench gave 39.51, 81.34 and 30.70 mVppd (fault check of the clean-clone run of commit
a90fbfd, extracted output stage). On the inverter pre-drivers the faulty pads put the lag of best
match on the 4 UI end of its search at fast, and the pair of the last block fell outside the
record, so the isolated runs now end two bits later. The bench then gives 12.17, 27.13 and
36.10 mVppd (clean-clone run of commit 74d0c6a), so the row fails at every corner.
tests/faults/s8_data_swapped.patch swaps the same pair on s8, which loses half the swing. With the
widened segment lines the model still found 223.2, 200.5 and 230.6 mVppd in the same check, over
the 200 mVppd limit, so that fault now aims at the driver test of the pads' impedance at tt
(tests/test_driver.py, test_pad_impedance[tt]). With s8 against the other segments each pad's
pull-up there reads 134.7 ohm (schematic, fixed codes), against
the 45 to 55 ohm that the test holds.
