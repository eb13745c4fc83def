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
       clk_word against ck. benches/lane.py compares the bit order after reset. The logic bench
       (benches/logic.py logic) holds clk_word still while por_n is low in every bring-up, checks
       that no clk_word edge came, and must reach driver on.
   * - 2
     - Calibration at the wrong drop
     - serious
     - pull-up calibrated with vdd/3 across it and pull-down with 2/3 vdd, against vdd/4 in mission;
       the pull-down lands 10 to 20% low at the slow corner
     - R_ref = 600 ohm, the pull-up step balances at 3/4 vdd, the pull-down step stacks three
       calibrated pull-up copies over the pull-down copy and balances at vdd/4. NMOS-input comparator
       for 3/4, PMOS-input for 1/4. Nearest-code dither.
     - The pull-down reference became a pin of its own (row 12). benches/zcal.py (bench zcal, rows
       zout_pu and zout_pd at every corner at -40 and 105 C, zout_pu_mismatch and zout_pd_mismatch
       in 10 samples) runs rtl/zqcal.sv in Icarus on the transistors of tx_cal, then measures each
       pad of tx_driver at the codes found with the pads at 3/4 and 1/4 vdd. It prints the codes and
       the replica leg voltages. Results are in doc/calibration.rst.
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
     - cells/tx_outstage.sch has six-bit trim. The zcal bench prints the codes found, the spare codes
       at each end and the LSB at the code found. The fewest spare codes were 11 at the top (slow,
       105 C, codes 52 and 52) and 8 at the bottom (fast, -40 C, codes 8 and 8, LSB 1.6 and 1.7%),
       from the schematic (doc/calibration.rst).
   * - 9
     - Unbuildable modes accepted
     - moderate
     - s15 never shunts, so an all-shunt idle still drives 15/32 of the swing
     - no all-shunt idle; regs refuse every pair the decode table can't build
     - sst_tx/deemph.py refuses settings outside the table (tests/test_deemph.py). The logic bench
       writes all 256 pairs of swing 0 to 7 and setting 0 to 31, and checks the refused flag, the
       register and the enables after each write (65 pairs are accepted).
   * - 10
     - Drift after a single calibration
     - moderate
     - codes found at 25 C and used at 105 C move the impedance about 10%
     - recalibration on request; the datasheet gives the drift
     - make zcal-drift (benches/zcal.py at tt, codes found at -40 and 25 C, pads measured at
       105 C). Calibrated at -40 C the pull-up reads 53.2 ohm and the pull-down 58.3 ohm at 105 C,
       and calibrated at 25 C 51.3 and 54.9 ohm (schematic, doc/calibration.rst). Recalibration
       after a large temperature change is required.
   * - 11
     - CI time
     - moderate
     - whole CI is 75 to 85 CPU minutes
     - command benches run their own simulations in parallel worker folders; faults aim at short
       benches
     - the README records CI's wall time for each landing
   * - 19
     - Schematics a reviewer can't read
     - moderate
     - leaf schematics with no wires and a label on every pin
     - tx_clkbuf, tx_div2, tx_mux2 and tx_serbuf drawn as circuits, with the devices of each inverter,
       stack, latch, keeper and transmission gate wired together, labels only on nets between groups,
       and the reason for each size beside its devices
     - tests/test_redraw.py netlists each cell and compares devices, sizes and connections with its
       netlist from before the redraw (tests/cases/netlist_before), matching internal nets by structure.
   * - 19
     - Generated driver schematics
     - moderate
     - the driver cells and spice/tx_driver.spice were written by generator scripts, with no reason
       beside any size and a label on every pin instead of wires
     - the generators and the make schematics target are deleted. tx_predrv_trim, tx_predrv_fixed
       and tx_outstage are drawn by hand as wired gates and legs, with the reason for each size beside
       its device. tx_segctl and spice/tx_driver.spice are redesigned by hand on the driver branch.
     - tests/test_redraw.py compares the netlists of the three redrawn cells with their netlists from
       before the redraw, by device, size and connection, and they match
   * - 17
     - Recalibration steps the live driver
     - moderate
     - the replica shares the driver's codes, so a search while data runs walks the driver through
       trial codes for 1 to 2 us
     - the replica has its own codes, and zqcal copies both to the driver on one clk_word edge after
       both steps pass
     - The logic bench recalibrates with PRBS7 running and checks every clk_word edge: drv_en stays
       high, the codes change once and together after both steps, and the checker counts no error.
       A failed recalibration must leave the codes as they were. The planted fault
       tests/faults/zqcal_early_pullup_copy.patch is caught by it.
   * - 13
     - Shunt gates nearly off at ss, 1.14 V, -40 C
     - serious
     - s8 shunt leg 1.39 times its drive leg, gate 132 ohm or 70% of the leg's resistor, setting 16 at
       -5.71 dB, pad 69.2 ohm in the shunt state
     - The gates are not widened (row 14). The cold case is judged by the de-emphasis, impedance,
       return-loss and ripple rows over temperature.
     - tests/test_driver.py runs the shunt-to-drive check also at ss, 1.14 V, -40 C and at ff,
       1.26 V, 105 C (schematic, DC). Cold: ratio 1.394, gate 132.5 ohm or 70% of the shunt leg's
       resistors, a listed miss against 1.25. Setting 16 from the settled levels is -5.84 dB, and the
       txp pad is 58.2 ohm driving and 66.9 ohm on a non-transition bit. Hot: ratio 0.984, gate
       10.1 ohm, -6.26 dB, 48.2 and 49.5 ohm. The rows over temperature wait for their benches.
   * - 15
     - Segment logic burns more than the shunt saves
     - serious
     - each tx_segctl has 224 devices and decodes the static mode at full rate; the six take 2.96 mW
       at tt, with 2.87 mW in the pre-driver data chains and 2.19 mW in the shunt-gate chains
       (40 bits of PRBS7, setting 16)
     - The RTL's 21 static enables select the gates. tx_segdata forms the data functions of dm and
       dp once, and each segment cell passes the shared lines that its enables select through static
       transmission gates to two inverters. tx_driver has 1580 devices instead of 2182.
     - benches/driver_power.py (make driver-power), schematic, tt, setting 16, 127 bits of PRBS7:
       segment logic 1.26 mW, over the 0.5 mW allocation, pre-driver data chains 3.27 mW and
       shunt-gate chains 3.24 mW. The landed figures came from 40 bits, not from this run.
       tests/test_driver.py checks the segment logic against the enable rules in every enable
       combination.
   * - 12
     - Series pull-up copies can't be the pull-down reference
     - serious
     - at ss and 1.14 V the upper copies of the stack lose gate drive and gain body effect, so the
       stack is far above 600 ohm and the pull-down code runs weak or out of range
     - a second pin, zq_pd with 600 ohm to vdd, and one pull-down copy balanced at vdd/4 against it
     - tx_replica has a pull-down copy of its own that pulls zq_pd, and tx_comp a PMOS-input
       comparator for the vdd/4 tap. The zcal bench closes both steps with zqcal on transistors at
       every corner, at -40 and 105 C and in 10 mismatch samples.
   * - 18
     - Comparator offset budget understated
     - moderate
     - one 2% LSB is 4.3 mV at 1.14 V, so an 8 mV (3 sigma) offset is 3.7% of impedance
     - input swap switches in tx_comp, and zqcal keeps the centre of the flip points of both
       polarities
     - The zcal bench measures each comparator's offset and what the swap leaves of it with two
       staircases on the pins, and prints both in every run and mismatch sample. In 10 samples at
       tt the offsets reached -11.8 and +6.2 mV and the swap left at most 0.69 mV, a third of an
       LSB; both impedances stayed within 48.8 to 51.2 ohm (schematic, doc/calibration.rst).

   * - 5
     - Crosstalk allocation 3 to 4 times too small (model and lane)
     - serious
     - two aggressors at the worst phase close the eye by 200 to 280 mVppd
     - the model finds the worst aggressor phase, and the lane runs its aggressors there
     - tests/test_txmodel.py checks that a 1010 aggressor gives 36 mV through the channel in the
       model. The model bench prints the crosstalk-only closure (199 mVppd at tt, worst phase
       0.5 UI). The lane measures the phase it got on the pads (0.499 UI at tt) and compares the
       model's eye with the transistors' on the same bits (3.0% at tt, 140 bits).
   * - 16
     - Lane CPU far over budget
     - serious
     - the first lane took 1,600 to 2,000 CPU s a corner
     - KLU in the transients, the driver's static enables, block runs in place of the full timing
       run; limit 900 CPU s a corner with block runs and model
     - benches/lane.py prints cpu_s. At tt it cost 1,272 CPU s for 140 bits, so the budget is not
       met. About 280 s are block runs and the model, and the transient of tx_top runs at about
       5.9 CPU s a UI.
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
