Design review of the plan
=========================

The plan of sst_tx was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show with a failing case. The
plan was fixed for each finding. This table keeps the result, with the part of the project that
covers each finding. Where that part is not built yet, the row says so, and the item stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 30 30

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The sequencer resets its own clock
     - serious
     - seq on clk_word asserts the divider reset, clk_word stops, the reset is never released and the
       time-out never counts
     - por_n resets the dividers asynchronously and is released by two flip-flops on ck in
       tx_clkbuf. The RTL never resets the dividers. ser16to8 takes its half select from clk_word.
     - tests/test_clocks.py restarts the clock chain twice and checks the phases of ck2, ck4 and
       clk_word against ck. benches/lane.py compares the bit order after reset. The logic bench case
       that stops clk_word during reset is not built yet (seq).
   * - 2
     - Calibration at the wrong drop
     - serious
     - pull-up calibrated with vdd/3 across it and pull-down with 2/3 vdd, against vdd/4 in mission;
       the pull-down lands 10 to 20% low at the slow corner
     - R_ref = 600 ohm, the pull-up step balances at 3/4 vdd, the pull-down step stacks three
       calibrated pull-up copies over the pull-down copy and balances at vdd/4. NMOS-input comparator
       for 3/4, PMOS-input for 1/4. Nearest-code dither.
     - Not built yet: tx_replica, tx_comp, tx_zqref, zqcal and the zcal bench. Codes are fixed.
   * - 3
     - Shunt legs outside calibration
     - serious
     - an untrimmed transmission gate at vdd/2 moves the shunt leg to 0.79x at slow and 1.3x at fast,
       so setting 16 misses 0.5 dB at fast
     - each shunt leg has its own rppd and the gate is at most 20% of it
     - cells/tx_outstage.sch; benches/deemph.py at every corner and at -40 and 105 C, on the codes
       nearest 50 ohm that it finds itself, prints every setting's error and the s8 shunt-leg to
       drive-leg DC resistance (deemph.s8_shunt_to_drive)
   * - 4
     - Post-cursor stream is the next bit
     - serious
     - dp taken from the first retiming latches shows d(n+1) for half of each UI
     - two more latches on the opposite phase hold the previous half-rate bits, and dp is muxed from
       them
     - spice/tx_ser8.spice; tests/test_serializer.py checks dp(n) = dm(n-1) at 25, 50 and 75% of
       every UI with isolated-bit patterns
   * - 5
     - Crosstalk allocation 3 to 4 times too small
     - serious
     - a 1010 aggressor at -26 dB gives 36 mV at the victim, and two at the worst phase close the eye
       by 200 to 280 mVppd and 60 to 80 ps
     - loss split half skin, half dielectric at 1.25 GHz; driver edge 60 to 80 ps; aggressors at the
       worst phase in the lane; budgets recomputed
     - tests/test_channel.py checks the 36 mV of a 1010 aggressor and the loss split. The lane runs
       both aggressors at a stated phase. The model, its crosstalk-only closure and its worst phase
       are not built yet (txmodel).
   * - 6
     - Supply ripple from switching charge
     - serious
     - pad and inner-node charge adds 15 to 17% to transition bits and a 15 ps crowbar another 13%
     - the decode table balances DC current of non-transition bits against switching charge; the
       pre-driver breaks before it makes with at most 5 ps overlap; pre-drivers on vdd
     - rtl/deemph_table.mem and tests/test_driver.py (overlap). benches/supply.py at every corner
       and temperature prints the ripple and the vddtx charge of transition and non-transition bits.
       The planted early pull-up is not in place, because the clean design misses the ripple row at
       tt (12.7% at -40 C) and s15's txp pull-up taken from the early segment output gave 10.7%
   * - 7
     - Device count over 150
     - moderate
     - six trimmed segments a pad give about 180 devices
     - s2a, s2b and s1 untrimmed; 142 devices for both pads
     - tests/test_outstage.py counts the devices of tx_outstage's netlist. The extracted count waits
       for the layout.
   * - 8
     - Trim window nearly closed
     - moderate
     - base plus five bits covers a slow/fast ratio of 2.25 but not 2.5
     - six bits, transistor share 40 to 50%, four spare codes each end
     - cells/tx_outstage.sch has six-bit trim. The zcal bench that prints codes and spare codes is not
       built yet.
   * - 9
     - Unbuildable modes accepted
     - moderate
     - s15 never shunts, so an all-shunt idle still drives 15/32 of the swing
     - no all-shunt idle; regs refuse every pair the decode table can't build
     - sst_tx/deemph.py refuses settings outside the table (tests/test_deemph.py). regs and the logic
       bench are not built yet.
   * - 10
     - Drift after a single calibration
     - moderate
     - codes found at 25 C and used at 105 C move the impedance about 10%
     - recalibration on request; the datasheet gives the drift
     - Not built yet (calibration and its make target).
   * - 11
     - CI time
     - moderate
     - whole CI is 75 to 85 CPU minutes
     - command benches run their own simulations in parallel worker folders; faults aim at short
       benches
     - the README records CI's wall time for each landing
   * - 13
     - Shunt gates nearly off at ss, 1.14 V, -40 C
     - serious
     - s8 shunt leg 1.39 times its drive leg in the first lane, setting 16 at -5.71 dB
     - gates not widened; the cold case is left to a boosted gate drive or a shunt trim
     - benches/deemph.py and benches/rloss.py at -40 and 105 C at every corner. deemph prints
       s8_shunt_to_drive, rloss the differential impedance of the drive and shunt states. At slow
       and -40 C the deemph bench (schematic) still gives a shunt leg 1.35 times its drive leg and
       setting 16 at -5.41 dB, so neither cold-case fix is in place yet
   * - 14
     - Widening the shunt gates breaks the ripple row
     - serious
     - gates sized for ss at -40 C add 1.6 to 2.2 pF to the inner nodes, and a transition after a
       transition draws 0.6 to 0.8 pC more than one after a non-transition bit
     - gates sized at ss and 105 C
     - benches/supply.py prints the vddtx charge of the four bit classes at every corner and
       temperature
   * - 20
     - Output-stage power disagrees with the balance
     - minor
     - 8.4 mW at setting 16 means 2.6 pC on transition bits against 3.0 pC on the others
     - the charge of each bit class is measured
     - benches/supply.py at setting 16
