Design review of the plan
=========================

The plan of sst_tx was reviewed before design work by reviewers who had no part in it. The review
worked concrete cases through it step by step and kept only faults it could show with a failing case. The
plan was fixed for each finding. A second round read the first lane as netlists and benches,
simulated three of its cases at one corner, and read the revised plan against the specification.
Rows 12 to 22 come from that round. A third round ran the logic bench on three mutations of zqcal
and on cases of prbs_chk, and took tx_digital through a trial floorplan. Rows 23 to 31 come from
that round. A fourth round measured the supply charge of the extracted output stage, the edges of
every leg and the codes the block benches ran on. Rows 32 to 36 come from that round. This table keeps the result, with the part of the project that covers each finding. Every figure below comes from the schematic unless its row says otherwise. A row that is still missed says so,
and its item stands in signoff/pending.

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
       clk_word against ck. The lane compares the bit order after reset. The logic bench
       (benches/logic.py logic) holds clk_word still while por_n is low in every bring-up, checks
       that no clk_word edge came, and must reach driver on.
   * - 2
     - Calibration at the wrong drop
     - serious
     - pull-up calibrated with vdd/3 across it and pull-down with 2/3 vdd, against vdd/4 in mission;
       the pull-down lands 10 to 20% low at the slow corner
     - R_ref = 600 ohm. The pull-up step balances zq_pu at 3/4 vdd, the pull-down step balances its
       own pin zq_pd at vdd/4 (row 12). NMOS-input comparator for 3/4, PMOS-input for 1/4.
     - The zcal bench (benches/zcal.py) runs rtl/zqcal.sv in Icarus on the transistors of tx_cal at
       every corner at -40 and 105 C and in 10 mismatch samples, then measures each pad of tx_driver
       at the codes found with the pads at 3/4 and 1/4 vdd. It prints the codes and the replica leg
       voltages (doc/calibration.rst).
   * - 3
     - Shunt legs outside calibration
     - serious
     - an untrimmed transmission gate at vdd/2 moves the shunt leg to 0.79x at slow and 1.3x at fast,
       so setting 16 misses 0.5 dB at fast
     - each shunt leg has its own rppd and the gate is at most 20% of it. The decode reads the
       calibrated codes and takes a strong track of the table at fast (one row less from setting 5
       up) and a weak track at slow in the cold (row 13).
     - The deemph bench (benches/deemph.py) measures every setting from settled pad levels at every
       corner at -40 and 105 C, on codes it finds itself, and prints the s8 shunt-to-drive ratio.
       tests/test_driver.py prints the ratio at each corner. At fast and 105 C the ratio is 0.98.
       With the strong track the bench gives an error of 0.24 dB at fast and -40 C (doc/failures.rst).
   * - 4
     - Post-cursor stream is the next bit
     - serious
     - dp taken from the first retiming latches shows d(n+1) for half of each UI
     - two more latches on the opposite phase hold the previous half-rate bits, and dp is muxed from
       them
     - spice/tx_ser8.spice. tests/test_serializer.py checks dp(n) = dm(n-1) at 25, 50 and 75% of
       every UI with isolated-bit patterns.
   * - 5
     - Crosstalk allocation 3 to 4 times too small
     - serious
     - a 1010 aggressor at -26 dB gives 36 mV at the victim, and two at the worst phase close the eye
       by 200 to 280 mVppd and 60 to 80 ps
     - loss split half skin, half dielectric at 1.25 GHz. Driver edge 60 to 80 ps. The model finds
       the worst aggressor phase and the lane runs its aggressors there. Budgets recomputed.
     - tests/test_channel.py and tests/test_txmodel.py check the 36 mV of a 1010 aggressor. The
       model bench prints the crosstalk-only closure (199 mVppd at tt, worst phase 0.5 UI). The lane
       measures the phase it got on the pads (0.499 UI at tt) and compares the model's eye with the
       transistors' on the same bits.
   * - 6
     - Supply ripple from switching charge
     - serious
     - pad and inner-node charge adds 15 to 17% to transition bits and a 15 ps crowbar another 13%
     - the decode table balances DC current of non-transition bits against switching charge. The
       pre-driver breaks before it makes with at most 5 ps overlap. Pre-drivers on vdd.
     - The supply bench (benches/supply.py) prints the ripple and the vddtx charge of the four bit
       classes at every corner and temperature. The row is missed everywhere (21.6 to 34.6% with
       the extracted output stage, 127 bits, supply bench in the whole run). Widening the shared tx_segdata lines met it at
       tt and -40 C on the fixed table (9.7%), and the tracked de-emphasis decode, which has less
       split current at setting 16, undid that (doc/failures.rst). The planted early pull-up is not
       built, because the clean design misses the row. Overlap is at most 2.8 ps (fast) against 5 ps
       (tests/test_driver.py).
   * - 7
     - Device count over 150
     - moderate
     - six trimmed segments a pad give about 180 devices
     - s2a, s2b and s1 untrimmed, 142 devices for both pads (144 as drawn, with vmid on four MIM
       squares)
     - tests/test_outstage.py counts the devices of tx_outstage's netlist and of Magic's extraction
       of the drawn block, a multi-finger transistor once: 144 in both (doc/layout.rst).
   * - 8
     - Trim window nearly closed
     - moderate
     - base plus five bits covers a slow/fast ratio of 2.25 but not 2.5
     - six bits, transistor share 40 to 50%, four spare codes each end
     - The zcal bench prints the codes found, the spare codes at each end and the LSB at the code
       found. The fewest spare codes were 11 at the top (slow, 105 C, codes 52 and 52) and 8 at the
       bottom (fast, -40 C, codes 8 and 8, LSB 1.6 and 1.7%).
   * - 9
     - Unbuildable modes accepted
     - moderate
     - s15 never shunts, so an all-shunt idle still drives 15/32 of the swing
     - no all-shunt idle. regs refuse every (swing, setting) pair the decode table can't build
     - The logic bench writes all 256 pairs of swing 0 to 7 and setting 0 to 31 and checks the
       refused flag, the register and the enables after each write (43 pairs are accepted, since
       a pair must be buildable on every track). It also checks the enables of every setting on
       override codes of each track.
       tests/test_deemph.py checks the table and its refusals on the Python side.
   * - 10
     - Drift after a single calibration
     - moderate
     - codes found at 25 C and used at 105 C move the impedance about 10%
     - recalibration on request, and the drift is stated
     - make zcal-drift (tt, codes found at -40 and 25 C, pads measured at 105 C). Calibrated at
       -40 C the pull-up reads 53.2 ohm and the pull-down 58.3 ohm at 105 C. Calibrated at 25 C they
       read 51.3 and 54.9 ohm (doc/calibration.rst). A large temperature change needs a
       recalibration.
   * - 11
     - CI time
     - moderate
     - whole CI is 75 to 85 CPU minutes
     - command benches run their own simulations in parallel worker folders, and faults aim at
       short benches
     - doc/ci_time.rst records CI's wall time for each landing
   * - 12
     - Series pull-up copies can't be the pull-down reference
     - serious
     - at ss and 1.14 V the second and third copies of the stack have their sources at 0.855 and
       0.57 V, so they lose gate drive and gain body effect, the stack is far above 600 ohm and the
       pull-down code runs weak or out of range
     - a second pin, zq_pd with 600 ohm to vdd, and one pull-down copy balanced at vdd/4 against it
     - tx_replica has a pull-down copy of its own that pulls zq_pd, and tx_comp a PMOS-input
       comparator for the vdd/4 tap. The zcal bench closes both steps with zqcal on transistors at
       every corner, at -40 and 105 C and in 10 mismatch samples.
   * - 13
     - Shunt gates nearly off at ss, 1.14 V, -40 C
     - serious
     - At ss, 1.14 V and -40 C both devices of the mid-rail gate get about 0.57 V of drive. Worked
       from the plan, s8 then drops out on non-transition bits and setting 16 reads about -4.9 dB
       with a 67 ohm pad. Simulated on the first lane, the s8 shunt leg was 1.39 times its drive
       leg and setting 16 read -5.71 dB.
     - The gates are not widened (row 14), and no boosted gate or shunt trim is built. The decode
       reads the cold case from the calibrated codes, whose pull-up code sits at least 11 codes above
       the pull-down code only at slow in the cold, and takes a weak track of the table that makes
       one more 1/32 neutral from setting 6 up (17/32 at setting 16).
     - tests/test_driver.py runs the shunt-to-drive check at ss, 1.14 V, -40 C (1.394, gate
       132.5 ohm, a listed miss against 1.25) and at ff, 1.26 V, 105 C (0.984). The deemph, zcal,
       rloss and supply rows run at -40 and 105 C at every corner. At slow and -40 C the deemph
       bench gave setting 16 at -5.41 dB and an error of 0.61 dB with the single table. On the weak
       track it gives -6.10 dB and 0.18 dB (codes 43 and 27, doc/failures.rst). Return loss there
       is 17.4 dB.
   * - 14
     - Widening the shunt gates breaks the ripple row
     - serious
     - gates sized for ss at -40 C add 1.6 to 2.2 pF to the inner nodes, and a transition after a
       transition draws 0.6 to 0.8 pC more than one after a non-transition bit, which no static
       table can balance
     - gates stay sized at ss and 105 C
     - The supply bench prints the vddtx charge of the four bit classes at every corner and
       temperature (at tt and -40 C: 2.66, 2.49, 2.69 and 2.85 pC for a transition after a
       transition, a transition after a non-transition bit, and the two non-transition classes).
   * - 15
     - Segment logic burns more than the shunt saves
     - serious
     - each tx_segctl has 224 devices and decodes the static mode at full rate. The six take 2.96 mW
       at tt, with 2.87 mW in the pre-driver data chains and 2.19 mW in the shunt-gate chains (40 bits
       of PRBS7, setting 16).
     - The RTL decodes the mode into 21 static enables. tx_segdata forms the data functions of dm
       and dp once, and each segment cell passes the shared lines that its enables select through
       static transmission gates to two inverters. tx_driver has 1616 devices instead of 2182.
     - make driver-power (benches/driver_power.py, tt, setting 16, 127 bits of PRBS7, tracked
       decode): segment logic 1.130 mW against the 0.5 mW allocation, after the logic was sized to
       its loads, s8 and s4 got pre-drivers of their own and the shunt rows a delayed turn-on
       (1.449 mW before), pre-driver data chains 2.191 mW, shunt-gate chains 4.506 mW. Four
       structures were tried and the best is in
       the design (Design failures, Segment logic power over its allocation). The wire-load
       estimates alone take about 0.29 mW. tests/test_driver.py holds the figure to 0.5 mW as a
       listed miss and checks the segment logic against the enable rules in every enable
       combination.
   * - 16
     - Lane CPU far over budget
     - serious
     - the first lane took 1,600 to 2,000 CPU s a corner (9 to 11 s a UI)
     - no full-rate mode decode and shared data functions, KLU in the driver transients, block runs
       in place of the full timing run. Budget 900 CPU s a corner with block runs and model.
     - The lane prints cpu_s and the CPU of each of its runs. With the step and level decks cut, it
       took 671, 582 and 727 CPU s at tt, slow and fast for 140 bits in the whole signoff run on a
       clean clone (schematic), about three quarters of it the tx_top transient. Whole CI took
       1928 s (doc/ci_time.rst).
   * - 17
     - Recalibration steps the live driver
     - moderate
     - the replica shares the driver's codes, so a search while data runs walks the driver through
       trial codes for 1 to 2 us
     - the replica has its own codes, and zqcal copies both to the driver on one clk_word edge after
       both steps pass
     - The logic bench recalibrates with PRBS7 running and checks every clk_word edge: drv_en stays
       high, the codes change once and together after both steps, and the checker counts no error. A
       failed recalibration leaves the codes as they were. The planted fault
       tests/faults/zqcal_early_pullup_copy.patch is caught by it.
   * - 18
     - Comparator offset budget understated
     - moderate
     - one 2% LSB is 4.3 mV at 1.14 V, so an 8 mV (3 sigma) offset is 3.7% of impedance
     - input swap switches in tx_comp, and zqcal keeps the centre of the flip points of both
       polarities
     - The zcal bench measures each comparator's offset and what the swap leaves of it, and prints
       both in every run and mismatch sample. In 10 samples at tt the offsets reached -11.8 and
       +6.2 mV and the swap left at most 0.69 mV. Both impedances stayed within 48.8 to 51.2 ohm.
   * - 19
     - Schematics a reviewer can't read
     - moderate
     - the four driver cells and spice/tx_driver.spice were written by a generator with no reason
       beside any size, and every leaf schematic was a grid of devices with a label on every pin and
       no wire
     - cells/gen and make schematics are deleted. Every leaf is drawn as its circuit, without a generator, with
       the devices of each gate, stack, latch and leg wired together, labels only on nets between
       groups, and the reason for each size beside its device. tx_segctl and spice/tx_driver.spice
       are redesigned without a generator (row 15).
     - tests/test_redraw.py netlists tx_clkbuf, tx_div2, tx_mux2 and tx_outstage and compares
       devices, sizes and connections with their netlists from before the redraw
       (tests/cases/netlist_before), matching internal nets by structure. All four match. The four
       pre-drivers were rebuilt as new circuits and drawn as such, so their references went with
       the old NAND and NOR cells, and tx_serbuf and its reference went with the retimed lines. The
       comparison of tx_clkbuf applies the sixteen devices resized since for the line multiplexers
       (listed in the test), so every other device and connection must still match.
   * - 20
     - Output-stage power disagrees with the balance
     - minor
     - 8.4 mW at setting 16 means 2.6 pC on transition bits against 3.0 pC on the others
     - the charge of each bit class is measured
     - the supply bench at setting 16 (row 14 gives the figures)
   * - 21
     - Aggressor phase, setting and codes chosen by hand
     - moderate
     - the first lane put its aggressors half a UI after the victim's edges, ran setting 8 from a
       hand sweep and used fixed codes 25 and 20
     - the lane takes the worst aggressor phase and the best setting from the model, and the codes
       that zqcal finds on the corner's replica table
     - benches/lane.py prints the setting, the phase measured on the pads and the codes. In the whole run
       of the IBIS-AMI landing the model chose settings 10, 11 and 10 at tt, slow and fast, each at
       0.5 UI, and zqcal found 26/21, 52/52 and 8/8.
   * - 22
     - Warnings hidden
     - moderate
     - the ngspice runner dropped every log line containing "warning", so a real warning would go
       unseen among the 140 vmax warnings of the kit's resistors
     - the known resistor warnings are kept apart by their exact text, and every other warning is
       printed with its deck's name
     - tests/test_spice.py
   * - 23
     - End-of-range failure never checked
     - serious
     - with zqcal's end-of-range detection forced to 0 the logic bench still passed (failures 0,
       cal_fail_cases 6), because every open or shorted reference and the failed recalibration then
       ended by the sequencer's time-out (STATUS 0x6026 where 0x6022 was due) and the bench read the
       fail bit only
     - each reference fault and the failed recalibration must set fail without time-out, leave the
       replica code at 0 (open) or 63 (shorted), and end within 256 clk_word cycles. A fault sends
       every decision one way, so the step ends on the first tracking decision after six SAR
       decisions of 32 cycles each (224 cycles measured).
     - the logic bench (benches/logic.py logic) and the fault zqcal_end_of_range_ignored, which
       gave 15 failures in the whole run's fault check
   * - 24
     - Comparator settling never checked
     - serious
     - the replica model answered at once, so the bench passed with zqcal's settling wait at 0
     - the replica model gives a comparison clocked within 2.2 ns of an input change the old
       decision and counts every such comparison that falls in a vote. 2.2 ns is tx_comp's decision
       time at slow (1.84 ns NMOS-input, 2.17 ns PMOS-input, zcal bench at slow on the schematic).
       The bench requires no stale vote. Without the wait the codes do not move on a noiseless
       model, because the vote of three hides one stale comparison.
     - the logic bench (585 stale votes and moved codes in the upset bring-ups with the wait at 0),
       tests/test_replica_model.py, tests/test_decision_time.py, and the fault
       zqcal_no_settle_wait (8 failures in the whole run's fault check)
   * - 25
     - Majority vote never exercised
     - serious
     - the model comparator was noiseless, so the bench passed with the vote replaced by the last
       decision
     - every bring-up runs again with one comparison of each vote inverted, at a place drawn from a
       fixed-seed generator, and must find exactly the same codes
     - the logic bench (9 upset bring-ups) and the fault zqcal_last_decision (9 failures in the whole
       run's fault check)
   * - 26
     - prbs_chk locks where it can't check
     - serious
     - FIXED locked at once on a dead loopback (200 of 200 words locked, 1592 errors in the logic
       bench) and counted errors on a switch of pattern with correct data (15 over ten switches); a
       bit slip that dropped and regained the lock left only its errors behind
     - one lock rule for every pattern, four clean words to lock and a word of eight or more errors
       to drop it. A zero history and a constant fixed word (0x0000, 0xFFFF) never count as clean.
       A switch of pattern or polarity drops the lock without counting. STATUS.lock_lost is sticky
       and cleared by writing 1.
     - logic bench cases for a dead loopback in every pattern and polarity, the driver held off at
       either idle level, ten switches of pattern and polarity, and a one-bit slip in three
       patterns; tests/test_rtl.py plants the faults chk_fixed_constant_word and
       lock_lost_never_set in a copy and expects their own failure lines
   * - 27
     - Codes and enables one word apart
     - moderate
     - at setting 6 an override from 26/21 to 42/27 (nominal to weak track) changed the codes at
       word 1 and the enables at word 2, because the decode read the registered codes and
       registered again
     - deemph_decode reads the codes ahead of tx_digital's code register, so codes and enables
       change on one clk_word edge
     - the logic bench watches every edge on override steps across the weak and strong bounds in
       both directions and on recalibrations from tt to fast and back; tests/test_rtl.py plants
       decode_registered_codes and expects its failure line
   * - 28
     - Time-out tested in one place only
     - moderate
     - the time-out fired in the bench only in the pull-up step of a bring-up (CAL_TIMEOUT = 200)
     - a third harness instance with CAL_TIMEOUT = 768 (a normal step takes 512 cycles) times out in
       the pull-down step of a bring-up and in a recalibration, and the bench checks STATUS, the
       state before the time-out, drv_en and both codes on every cycle. No fault was found in the
       RTL. The cases fail on the planted fault zqcal_early_pullup_copy.
     - the logic bench
   * - 29
     - Reset recovery into clk_ser
     - moderate
     - rst_n from clk_word, with 274 loads, reached the negative-edge word_start flop in half a
       clk_ser period, and a trial floorplan had all 17 violating endpoints on that path (-1.25 ns
       after repair)
     - ser16to8's clk_ser flops leave reset through a two-flop synchroniser of their own on clk_ser.
       Note that the project's flow did not reproduce the failing case: on the RTL before the fix the
       path met recovery by 0.484 ns at slow after routing, because the flow's resizer split the
       rst_n net. After the fix rst_n meets recovery into the synchroniser by 1.55 to 1.94 ns and the
       synchroniser reaches word_start with 0.909 ns to spare (flow runs at the placement and clock
       tree stages).
     - the flow bench (benches/flow.py), rows flow_setup_slow to flow_hold_fast; the logic bench's
       word-order and bit-order cases
   * - 30
     - The bench's blind spots could come back unseen
     - moderate
     - the three mutations of rows 23 to 25 passed the bench, and nothing would show a later change
       of the bench that lost those checks again
     - the mutations are kept as patches in tests/faults and run by signoff as faults against the
       logic_failures row
     - signoff/sst_tx.toml, faults zqcal_end_of_range_ignored, zqcal_no_settle_wait and
       zqcal_last_decision
   * - 31
     - PRBS15 and PRBS31 in the wrong polarity for test equipment
     - moderate
     - prbs_gen sent both patterns non-inverted, while test equipment set to the ITU-T O.150
       patterns expects them inverted
     - CONTROL.prbs_invert (bit 6) inverts PRBS15 and PRBS31 in the generator and the checker;
       PRBS7 and FIXED are never inverted
     - the logic bench checks the first 128 bits of both patterns in both polarities and counts
       injected errors exactly in each; tests/test_rtl.py derives the expected bits from the
       polynomials and plants gen_invert_ignored
   * - 32
     - No source for the transition's switching charge
     - serious
     - supply bench at tt and -40 C on the extracted output stage: bit classes of 3.03, 2.82, 2.27
       and 2.19 pC (transition after transition, transition after non-transition, non-transition
       after transition, non-transition after non-transition), ripple 21.6%. Setting 16's row
       already balances the DC current, so about 0.66 pC of switching charge a transition is left,
       which split pairs in 4/32 steps can't match, and the strong track has no split pair at all
       (0.78 of a transition's DC current)
     - tx_balance, an off-pad bleed from vddtx to vss on non-transition bits in steps of about
       0.1 pC, its code from a balance table by setting and track, decoded with the enables on one
       clk_word edge
     - the supply bench at every corner and at -40 and 105 C prints the ripple, the four classes, the
       balance code and the worst bit with its history. The row is still missed at slow (see
       signoff/pending)
   * - 33
     - Dead time at every crossing
     - serious
     - both pull-ups of a pair were off for about 40 ps before each crossing, vddtx fell from 6 mA to
       0.5 to 1 mA, the common mode dipped 50 mV, and part of the transition's charge landed in the
       bit before
     - overlap of a leg's pull-up and pull-down at most 5 ps at fast, dead time at most 15 ps at slow.
       The pre-drivers are rebuilt as inverter tapers behind static code selects, the same stages on
       every path, with break-before-make from a skew of the last inverters (turn-off 1.4 to 2.25
       times the turn-on strength) and tx_seglate removed
     - tests/test_driver.py measures overlap, dead time, the shunt's turn-on and turn-off against
       its leg, line skew and the pad edge on every leg of both pads at every corner. On the
       inverter pre-drivers (schematic) the worst overlap is 4.0 ps at tt and 0.5 ps at slow, and
       at fast 4.0 to 4.6 ps on s15, s8 and s4 against 5.8 to 10.9 ps on s1 and the split pair
       s2a and s2b; the worst dead time is 5.2 ps at tt, 3.8 ps at fast, and at slow 9.5 to 14.0 ps
       except s4 (16.3 ps) and s1 (17.9 ps). The misses are listed, and doc/failures.rst (Pre-driver
       crossings spread over the corners) gives the spread and the sizings tried
   * - 34
     - Shunt track picked from the drive codes
     - serious
     - cold makes the drive legs strong and the shunt gates weak, so temperature moves the codes and
       the need in opposite directions. tt at -40 C sat 4 codes from the strong bound and tt
       mismatch samples reached a skew of 8 codes, so a point between the corners could take the
       wrong row (0.53 dB off)
     - a third zqcal step on a copy of s8's shunt leg in tx_replica, bridged between the two
       calibrated drive copies, compares zq_pu with a weak and a strong bound of tx_zqref and picks
       the track, which reaches the decode and the balance table with the codes
     - `make track-check` at every corner at -40 and 105 C and at tt -40 C 1.26 V, tt 105 C 1.14 V
       and fast 105 C (schematic): 8 of 9 points take the track setting 16 needs. tt at 105 C and
       1.14 V takes strong, 0.04 dB worse than nominal and inside the limit (doc/calibration.rst)
   * - 35
     - One-bit non-transition runs half shunted
     - serious
     - at slow only 2 of the 6 one-bit runs in the test's record turned the shunt gates fully on; with
       s8 and s4 open the pad sits at 80 ohm, and the settled-state benches and the model's step
       never see it
     - the shunt rows of tx_segctl are plain inverters and the trans turn-on stacks are doubled, so a
       shunt gate turns on ahead of its leg's turn-off at every corner. The deemph bench reads an
       isolated non-transition bit at mid-UI, folds it into deemph_error, and the model takes that
       level
     - tests/test_driver.py: one-bit shunt test 8 of 8 runs at every corner, shunt turn-on 47 to
       75 ps ahead of the leg's turn-off at worst. The isolated bit misses at slow and -40 C (setting
       16 at -4.60 dB, extracted output stage), because the txn half of a shunted leg leaves drive late (doc/failures.rst)
   * - 36
     - Block benches not on calibrated codes
     - moderate
     - deemph, rloss and supply searched their own nearest-50 ohm codes (21/14 at tt, -40 C) where
       zqcal finds 22/15, so their rows were not taken after calibration
     - the three benches take the codes and the shunt track that zqcal finds on the corner's replica,
       through sst_tx/calibration.py, as the lane does
     - the benches print the codes and the track they use

Fifth round: the tx_balance landing and the retimed segment lines
-----------------------------------------------------------------

A fifth round ran the tx_balance landing on a clean clone, read its failure notes, netlists and
benches, and read the plan's change to retimed segment lines against the specification. Its rows
carry the numbers 31 to 42 of the plan's own review. The rows below are those that the retimed lines
cover, rows 33 and 34, which the class-keyed tx_balance covers, and rows 37 to 40 (bring-up at
comparator offset, the logic bench's slips, the AMI model). Row 42 (CI time) is covered by
doc/ci_time.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 30 30

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 31
     - The full-rate segment decode can't meet its own edge rules
     - serious
     - about ten stages of NOR, NAND, XOR, transmission gates, tx_seglate and a NAND or NOR per finger
       after the last multiplexer; in shunt mode the txn half of s8 left drive 143 ps after the txp
       half at slow and -40 C, so an isolated non-transition bit read -4.60 dB at setting 16
       (deemph_error 1.42 dB)
     - the line functions are formed at half rate in tx_linedec and each line and complement is
       retimed by its own tx_mux2 on ck; tx_segdata is gone. The pre-drivers are inverter tapers
       behind static per-finger code selects, with the same stages on every path from a line to a
       finger gate, and tx_seglate is gone
     - tests/test_serializer.py compares every line with the function of the bits sent over a PRBS7
       period (all 128 UIs match at every corner); tests/test_driver.py measures line skew at
       settings 1, 8 and 16 and overlap, dead time and the shunt's turn-on and turn-off on every
       leg at every corner, on the inverter pre-drivers (figures and listed misses in row 33);
       deemph_error with isolated bits at every corner and temperature (0.23 to 0.45 dB against
       0.5 dB in the clean-clone run of commit 9c1d455, extracted output stage)
   * - 32
     - Previous odd bit from a single-edge flop
     - serious
     - the 4:2 outputs change on both ck2 edges, so a flop on one edge holds the odd bit of the word
       before through a pair, and one transition in eight decodes as a non-transition
     - xmux_prev_odd and xmux_prev_even, tx_mux2 on ck2 built as the old post-cursor mux, give the
       odd and even streams one 2 UI slot late on the same ck2 edges
     - tests/test_serializer.py, the line-function test over a whole PRBS7 period; the
       lane bench at every corner (0 errors in 140 bits at tt, slow and fast in the clean-clone run
       of commit 9c1d455)
   * - 33
     - A bleed keyed on the bit alone can't balance the classes
     - serious
     - tt and 25 C, strong track, setting 16: with the bleed switched at the segment window the first
       non-transition bit of a run drew 3.09 pC and the later ones 2.47 pC, and the best single code
       left 12.32%
     - three tx_balance instances, one a class (non-transition after a transition, non-transition
       after a non-transition, transition after a non-transition), each on its own retimed class
       line from tx_linedec with its own leg set and 4-bit code from the balance table by setting
       and shunt track
     - the supply bench prints the four class charges and the worst bit with its two-bit history at
       every corner at -40 and 105 C, and supply_ripple holds there (3.91 to 7.52% in the whole run of commit 163b731, extracted output stage); the table's
       generator predicts each bit at any codes from runs of each class alone
       (doc/failures.rst, Supply ripple row: tx_balance by class)
   * - 34
     - tx_balance fed with the wrong polarity
     - moderate
     - a bleed one inversion off its line conducts on the bits it should leave alone, 36.30%
       against 8.26% at tt and -40 C for the slip on the bleed keyed on trans_b
     - the path from a class line to a leg gate has the shunt-gate path's stages and six
       inversions, so a leg conducts while its class line is high, and its delay stages put the
       leg's turn-on 3 to 9 ps ahead of s8's shunt gate at tt, slow and fast
     - the fault fault_ripple (tests/faults/ripple_bleed_on_trans.patch, the select gate fed from
       the class line itself), run by signoff against supply_ripple at every corner and temperature
       (24.87 to 33.62% against 3.91 to 7.52% clean in the whole run of commit 163b731)
   * - 35
     - Line loads change with the setting
     - moderate
     - the data line carried ten selected tx_segctl rows at setting 1 (62 fF) and four at setting 16
       (34 fF), rise and trans_b one each
     - every segment cell takes each line through one 1.0/0.8 um inverter of its own, and tx_segdrv
       carries the same inverter on the six lines s15 does not use, so every line sees six
       inverters at every setting
     - tests/test_driver.py::test_line_skew at settings 1, 8 and 16 at every corner: the skew
       moves by at most 0.6 ps between settings (2.1 to 2.2 ps at tt, 5.8 to 6.4 ps at slow, 2.4 ps
       at fast, with tx_mux2's output PMOS at 1.68 um, on the test's 15 ps step in the run of commit
       3806e70)
   * - 36
     - The lane's CPU budget can't hold on the retimed driver
     - moderate
     - the change adds 35 to 45% of tx_top's devices, about 1700 to 2200 CPU s a corner at the old rate
     - the lane's transient at most 8 CPU s a bit, its block runs and model at most 300 CPU s, CI
       within 45 minutes
     - the lane prints cpu_s for each block run and for the transient, and doc/ci_time.rst records
       the clean-clone runs: in the run of commit 163b731 the transient takes 3.6 to 4.1 CPU s a
       bit (met), the block runs and model 343 to 382 CPU s a corner, made once for the model and
       lane benches through the run store (missed), and CI 40.3 minutes and 13,776 CPU s on eight
       cores, over the 12,000 CPU s that a 2-core machine allows (missed since tx_balance by class
       and its fault; 10,863 CPU s in the run of commit e44be72)
   * - 37
     - Bring-up fails at a measured comparator offset
     - serious
     - slow table with the strong bound at 0.599 vdd and 10 mV of offset: the shunt pin at 52/52 sits
       9.4 mV below the weak tap and 5.0 mV above the strong one, both bounds split between the
       two polarities, and the shunt step ended bring-up in the error state (STATUS 0x6022, codes
       32/32); the tt mismatch samples measured up to 11.8 mV
     - a split at both bounds takes the nominal track where its direction matches the order of the
       flip points that the pull-up step found on the same comparator, and fails only where that
       offset can't explain it (a comparator stuck through the step). Two more decisions on the
       PMOS comparator check zq_pd against tap_lo and fail the step on an open shunt copy. A
       shorted copy reads as the strong track and is not caught, because no tap lies between a
       working copy's zq_pd (up to 0.42 vdd) and vdd/2. The pull-down step runs out of codes at
       slow when the PMOS comparator's offset passes 11.74 mV (ZQ calibration, Shunt track step),
       and no fix is built for that
     - the logic bench on the replica tables of tt, slow, fast and slow at -40 C, with offsets of 4,
       8, 10 and 12 mV either way and half a millivolt either side of each bound's margin, and the
       slow table with the old strong tap (each bound's margin at each table in ZQ calibration,
       Shunt track step; logic bench on commit 31f2d13), the open shunt copy on every table in a
       bring-up and a recalibration (logic bench on commit d7b5481); the fault
       zqcal_split_bound_fails
   * - 38
     - The logic bench passes eleven slips
     - moderate
     - a weak bound passed on one polarity, the balance index from the raw track, the shunt step's
       time-out tested before its done, the time-out flag not cleared at a new run, register decode
       on three address bits, CONTROL read back in the wrong bit, cal_busy without the shunt step,
       lock-lost set ahead of a same-edge clear, the error count wrapping, the lock dropped only
       above eight errors, ser16to8's synchroniser bypassed
     - bench cases for each: offsets near each bound, override track 3, steps that end on the last
       cycle of their time-out, a good run after a time-out without reset, a write to every
       address, every register read back in all 32 CONTROL modes, STATUS in every step, a lock drop
       on a clear's edge, 70,000 errors, a word of exactly eight errors, and the reset test on
       ser16to8's own synchroniser. seq checked the pull-up and pull-down steps' time-out ahead of
       their end, a real fault that the last-cycle case found and that is fixed
     - each of the eleven slips, applied to a scratch copy, fails the logic bench (1 to 19
       failures) or, for the synchroniser, the reset test's own check; the faults
       zqcal_split_bound_fails, regs_three_bit_decode and prbs_chk_count_wraps, run by signoff
       against logic_failures
   * - 39
     - AMI_Init loses the post-cursor
     - serious
     - a unit impulse at index 0 with 1 ps samples and a 400 ps UI: settings 6, 9, 10, 11 and 15
       returned no post-cursor, and at 2.5, 5 and 10 ps samples most settings lost 20 to 100% of it;
       setting 9's GetWave differed from the stimulus convolved with Init by 0.147
     - the lag is split once into whole and fractional samples, and Init and GetWave share one
       two-sample delay that reads x[0] for lags between -1 and 0
     - tests/test_ami.py: the post-cursor tap and Init against GetWave (within 1e-12) at every
       setting on 1, 2.5, 5 and 10 ps grids
   * - 40
     - The AMI model crashes or runs on bad input
     - moderate
     - a bit time of 400 or a 1e-22 s sample raised std::bad_alloc and GetWave with wave_size -1
       std::length_error through extern "C"; garbage, an empty string, a misspelled tx_Setting and a
       wrong root ran as setting 0, an unbalanced string ran and a duplicate key was taken silently
     - every entry point catches its exceptions and returns 0 with a message; the grid, the sizes and
       the parameter tree are checked against stated ranges (IBIS-AMI model in the datasheet)
     - tests/test_ami.py: 36 bad inputs to AMI_Init, the refusals of GetWave and Close, and the bad
       inputs through pyibis-ami, none of which may abort the process
   * - 41
     - The planted s15 fault stops the model bench
     - serious
     - with s15's data inputs swapped the pads swing 65 to 142 mVppd and cross where the data has
       none, the isolated-bit reading refused the record and model_eye_height gave no value
     - the isolated-bit reading times its samples from the bits sent (the lag of best match between
       the pad record and the stream), so a driver that does not follow them gives a level; a
       chosen setting whose own step goes against the data keeps the taps of its levels
     - the fault s15_data_swapped, run by signoff against model_eye_height at every corner (12.17,
       27.13 and 36.10 mVppd at tt, slow and fast in the fault check of the clean-clone run of
       commit 74d0c6a, on the inverter pre-drivers; the isolated-bit tail was lengthened for it,
       because that driver's pads put the lag of best match on its 4 UI end)

Sixth round: the class balance and the energy figure
----------------------------------------------------

A sixth round read the class balance and the energy figure of the tx_balance-by-class landing
(cells/tx_balance.sch, the balance-table generator, the energy and supply benches and their
records) with three tx_driver runs of its own at tt and 25 C, and ran a clean clone of that
landing with and without the run store. Its rows carry the numbers 52 to 57 of the plan's review.
Unless a row names another run, its figures come from the extracted output stage.

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 30 30

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 52
     - A run store shared results between benches
     - serious
     - sst_tx/runstore.py handed every finished ngspice run to any later run with the same key, so
       the lane read the model bench's block runs, deemph, rloss and supply shared replica tables,
       the tests read bench runs and a fault's copy read the spec phase's runs (2,286 CPU s of the
       clean clone of commit e721c02 came from it, and in commit a781ebd it handed fault_ripple the
       clean design's six supply runs)
     - the store and its tests are gone, and the balance-table generator no longer reads an earlier
       call's runs; every bench and test makes each run it reads
     - CI without a store, each bench's CPU and ngspice runs in doc/ci_time.rst: the clean clone
       of commit 3c0a861 took 61.2 minutes and 26,028 CPU s on eight cores, over the 45 minutes
       aimed at and the 12,000 CPU s budget (missed)
   * - 53
     - tt sat on the strong shunt track
     - serious
     - tt and 25 C, setting 16: the strong row shunts s8, s4, s2a and s1, the balance codes sat at 15
       and 14 and tx_balance drew 3.06 mW, while the nominal row reads only 0.01 dB further from
       nominal (0.28 against 0.27 dB)
     - tx_zqref's strong bound moved from 0.599 to 0.592 vdd, and the track check needs the nominal
       track wherever its setting 16 is within 0.33 dB of nominal; fast now sits 3.4 and 5.8 mV
       below the bound, so a comparator offset larger than that leaves fast on the nominal track
       (open, Design failures, Fast within the comparator offset of the strong bound)
     - ``make track-check`` (9 points, all on their needed track, schematic); deemph at tt on the
       nominal track 0.23 and 0.29 dB at -40 and 105 C (``signoff sim ... deemph --corner tt``,
       against 0.23 and 0.47 dB on the strong track); in the whole run of commit 3c0a861 tt takes
       the nominal track at both temperatures, supply ripple 6.91 and 5.47% and energy 8.88 pJ/bit
   * - 54
     - Ripple judged only where its table was fitted
     - moderate
     - the generator picks setting 16's codes at the seven points that supply_ripple judges, with
       the same bits and window, and the points outside the fit read worse (tt, -40 C, 1.14 V 8.31%;
       a mismatch sample 7.44%)
     - the locked row supply_ripple_mismatch, three tt mismatch samples each calibrated on its own
       replica, which the fit never sees; the datasheet says where the codes were fitted
     - supply_ripple_mismatch (5.86 to 6.92% in the whole run of commit 3c0a861, all three samples
       on the nominal track)
   * - 55
     - Energy over 32 bits
     - moderate
     - the energy bench averaged bits 8 to 39, which hold 12% more bleed units a bit than the PRBS7
       period and 5% more class-line toggles
     - eight clk_word periods, 128 bits, a whole PRBS7 period and one bit
     - the energy bench prints bits = 128 (8.88 pJ/bit in the whole run of commit 3c0a861)
   * - 56
     - Two non-transition leg sets did one job
     - moderate
     - the two non-transition classes draw the same charge and the best codes tie them, so a swap of
       their class lines moved no row (5.04% predicted at tt); each set's arm node drove all 15 NOR
       inputs at any code
     - one set on trans_b for every non-transition bit and one on trans_steady, each leg's select
       passing the arm node only while its code bit is high; steady_trans and steady_steady are gone
       with their AOI33s and multiplexers, and tx_segdrv's load inverter on trans_b with them
       (tx_top 3,025 PSP instances against 3,227)
     - the generator's superposition on the three-set runs predicted 7.77, 4.47 and 6.43% (nominal,
       strong and weak tracks) for two sets, and the two-set cell's own runs give 6.81, 5.52 and
       5.35%; tests/test_bleed.py checks that every class but a transition after a transition gets
       its set's bleed
   * - 57
     - A serial fault set CI's wall time
     - moderate
     - signoff runs a fault's row at each point one after another, and fault_ripple's six supply
       runs took 19 of the clean clone's 42.8 minutes on one core
     - fault_ripple fails tests/test_bleed.py at tt, two 31-bit tx_driver runs, in place of the
       six-point row
     - the fault's check in the whole run of commit 3c0a861 (a transition after a transition gains
       3.01 pC of bleed with the slip against 0.01 pC clean, on the schematic, 135 CPU s)
