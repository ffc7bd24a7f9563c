Design review
=============

The plan of Hearef was reviewed before design work by reviewers who had no part in it and worked from the requirements and the plan alone. Each finding below was a concrete failing case. The table keeps the case, how bad it was, what we changed and which test or run now covers it. A run named here is a bench of ``signoff/hearef.toml`` unless it says otherwise, and "pending" means the part that carries the test is not built yet and the case is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A PMOS pair into an NMOS mirror with an NMOS second stage ties the Miller capacitor between pg (which must follow VDD) and a node held to VSS. PSRR then falls as GBW / (10.5 f), about 49 dB at 1 kHz at typical and 10 dB at 100 kHz.
     - breaks psrr_1k and phase_margin
     - The amplifier is referred to VDD. A folded PMOS pair with a PMOS mirror gives out1, a PMOS common-source stage drives pg, and Cc joins out1 and pg. No capacitor from pg to VDD.
     - psrr from 10 Hz to 10 MHz at every corner and supply (psrr_1k 72.8 dB worst in the run of ``signoff run signoff/hearef.toml`` at 79a1d86); loop; ``make supply_step`` for the 3.3 V to 3.8 V and 2.7 V to 5.5 V steps, both ways (recorded, no row)
   * - 2
     - The amplifier stage needed a bias that its parent did not pass down, so a gate floated. A bias copied from pg also cut the second-stage load's gain.
     - breaks every row
     - Every bias of the amplifier is made from its own bias port, tied to pg at the top.
     - ``tests/test_netlist.py``: every port of every subcircuit is connected in its parent and every gate net has a DC path; power_on at typical
   * - 3
     - R2/R1 = 10 ignored the PNP card's tref of 30 C, so code 0 sat 16 mV high and half the negative trim range was lost.
     - eats a margin
     - R2/R1 set in whole units from a simulation of V_EB. R1 is 14 units and R2 133 units at tap8.
     - ``make veb`` (one PNP at 4 uA and 27 C reads 0.716 V at typical); the project row vref_centre holds power_on at typical, code 0, within 2 mV of 1.235 V
   * - 4
     - The model gave R1 the current of the Q1 branch, though R1 carries the R1-branch current k_B I.
     - wrong model figures
     - The model solves k_B I R1(T) = V_EB1(I, T) - V_EB2(k_B I / 8, T) + Vos(T).
     - model: the model and the whole reference swept from -40 C to 125 C at typical with the R1-branch PMOS 2% wider, the output PMOS 2% wider and +3 mV on the output PMOS, in both; project rows model_named_r1_branch, model_named_output_wide and model_named_output_vth hold each within 1 mV. Mismatch seeds are compared by statistics (finding 14).
   * - 5
     - The mismatch budget counted branch-ratio errors as PTAT and left out the resistor heads and the PNP's XTI, so trim leaves more than planned.
     - eats the stretch margin
     - Budget rewritten, sources at Vov 0.4 V and 280 um2, and the model carries k_out(T), k_B(T) and V_EB(I, T) of each device.
     - trim, 30 samples at typical (untrimmed sigma and trimmed accuracy); model: the trimmed TC with +3 mV on the output PMOS (also checked against the transistors) and with +0.0115 on Q1's XTI (model alone), and for each of 30 samples the trimmed TC with the amplifier's offset removed and with the branch ratios made equal (Error model, section Across mismatch)
   * - 6
     - A start-up sink biased from VDD grows five times from 2.7 V to 5.5 V in the cold, never releases and leaves VREF near 1.45 V. No row powered up at 5.5 V in the cold.
     - breaks line_regulation at -40 C
     - The sink is 2 MOhm of res_high_po across the detector's Vgs, the pull-down on pg has a series res_high_po, the sense copy is cascoded on pcas, and startb holds the second stage off while starting.
     - power_on at 2.7 V and 5.5 V at every corner (startup, vref_corners); the project row startup_release holds the pull-down gate below 0.2 V after settling; line at -40 C and 125 C
   * - 7
     - Copying the amplifier's bias from pg closes local loops through pg, so a loop broken at pg can read a negative DC loop gain.
     - hazard
     - The loop bench breaks between the amplifier's output and pg with every pg-gated device on the pg side, and uses Tian's double injection, so the loading of pg is kept. The amplifier now takes its bias from its own source rather than from pg, so these local loops no longer exist.
     - loop: the project row loop_gain_sign holds the DC loop gain positive and above 1000 at every corner and supply (22256 worst in the run at 79a1d86); phase_margin
   * - 8
     - .noise read at VREF passes through the tree's fully-on NMOS switches, which the kit gives negative thermal noise, so the figure reads low or nan.
     - wrong reported figure
     - Output noise is taken at the selected tap.
     - ``make noise``: .noise at tap8 and at VREF (both read the same rms from 10 Hz to 100 kHz in the recorded run); model: each block's .noise, its share of the noise at tap8, and the whole reference's .noise at tap8 beside it

A second review of the plan found one more case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A
     - The first stage's mirror load sat in an undrawn schematic leaf, so DRC, LVS and every extracted row could pass with no layout of the mirror, whose matching and out1 parasitics set the offset and the dominant pole.
     - hides a required layout
     - The PMOS mirror load is in hearef_amp_pair, the drawn leaf, with ports mir and out1.
     - ``signoff/hearef_core.toml``: DRC, LVS and extraction of hearef_amp_pair, and its row pair_offset; every row of ``signoff/hearef.toml`` simulates it extracted

Review of the first build
-------------------------

The first build was reviewed by rerunning its benches with the waveforms kept, by a second set of corners and by a 100-sample trim run. Its numbering follows that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 9
     - VREF overshot at power-up to 2.32 V at typical and 3.90 V at ss, -40 C, 5.5 V, because the second-stage sink copied pg, Cc wound out1 up to VDD and the start-up let go before the amplifier could work. A return from a supply dip below 2 V overshot in the same way.
     - breaks the chip's regulators and monitors at power-up
     - The amplifier has its own bias, a replica clamp keeps the second stage from turning off, and the start-up holds pg at a preset current until a replica of the tail reports headroom, with hysteresis on its release (design note on the power-up overshoot).
     - power_on prints peak_pct, held at most 5% by the project row startup_peak at every corner and at 2.7 V, 3.3 V and 5.5 V; the supply_dip bench and the project row dip_peak, which is not met and is listed in ``signoff/pending`` (design note on the supply dip); ``make supply_dip_fast`` records the 1 us edges
   * - 10
     - The amplifier offset sigma was 0.92 mV, so the untrimmed sigma was 9.7 mV and the trimmed TC of 100 samples reached 88.5 ppm/C.
     - eats the stretch row and the trim range
     - The pair is 3200 um2 a device, the sinks are two L = 20 um devices in series, and the mirror is 1600 um2 at the second stage's density (design notes on the amplifier offset and on the cascode Vds).
     - the trim bench prints offset_mv, held at most 0.5 mV sigma over 30 samples by the project row offset_sigma; the project row tc_trimmed_samples holds each of the 30 samples at most 70 ppm/C; pair_offset in ``signoff/hearef_core.toml``
   * - 11
     - The loop bench's working-state check read the supply current including the next stage, so it could not fail.
     - a dead reference can pass
     - The loop bench meters the reference's own supply.
     - loop
   * - 12
     - A code step from 1000 to 0111 dipped VREF 7.6 mV the wrong way, a slowly ramped pin drew 265 uA and an open pin had no level.
     - a trim register loaded after power-on sees both
     - Each pin has a pull-down of 0.1 uA to 0.25 uA and current-starved inverters and gate drivers, so no pin draws more than about 1 uA above the static current at any level.
     - ``make trim_step`` (recorded: crossing current, pin current, open pin and code-step glitch at three corners)

Review of the plan for the corners, the drawn core and the model
----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - A circuit fault that the model reads from its own block runs moves the model by the same amount, and a slip in a drawn leaf's schematic is no longer simulated once the layout is keyed.
     - the model's planted fault can't be caught
     - Circuit faults go into undrawn leaves and slips in drawn leaves are layout faults. The model's own VREF row comes with the model.
     - fault_core_circuit (Miller capacitor a quarter of its size in hearef_amp_stage) against phase_margin; fault_layout against r2_r1_ratio; fault_model_circuit (the output source of hearef_sources typed 22 um wide) against the project row model_vref, which holds the model's own VREF at code 0 and 27 C to the vref_typical window
   * - 14
     - The same seed gives a block deck and the whole reference different mismatch draws.
     - false disagreement in the model's report
     - Compare case by case only under named changes, and across mismatch by statistics.
     - model: the three named changes (finding 4); the sigma and worst of the model's trimmed TC over 30 samples against the trim bench's (Error model, section Across mismatch)
   * - 15
     - TRIM0 and TRIM1 swapped at the tree leave code 0 on tap8 and let the search find the same tap by another code, so no row changed.
     - the trim-decode fault can't be caught
     - The trim bench prints the smallest and largest step between successive codes.
     - project rows trim_step_min and trim_step_max at every corner; fault_trim_decode (the TRIM0 and TRIM1 drivers swapped) against trim_step_min
   * - 16
     - delta V_BE of the array moves with the corner, so a fixed window either fails a corner or hides a lost Q2, and a unit shorted in R2's fixed part passes LVS.
     - leaf rows that catch nothing
     - Rows on corner-free figures: exp(delta V_BE / phiT), R2/R1 at tap8 and the pair's offset sigma.
     - pnp_ratio, r2_r1_ratio and pair_offset in ``signoff/hearef_core.toml``; fault_layout

Review of the built specification
---------------------------------

The built specification was reviewed by rerunning its decks with the waveforms kept, by supply ramps, dips and steps that no bench ran, by 50 samples outside CI's seeds, by an RC extraction of the resistor array, by applying each planted fault, and by a fresh clone. "The whole run" below is ``signoff run signoff/hearef.toml`` at commit 2d4ba22.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - Below about 2.2 V the clamp's PMOS follower could not turn the second stage on, the sink pulled pg down, and every slow power-up and brown-out overshot: +25.9% on a 100 us ramp at ss_cold, +91% on the return from a dip to 1.5 V with 1 us edges.
     - breaks the chip's regulators and monitors
     - The clamp pulls out1 down through an inverter and an NMOS and holds the second stage near 80% of its sink, so the loop cannot wind pg up while the core lacks headroom. The preset diode is switched at its source. The core cascodes sit on a low tap of the pcas string and the output cascode on its top. A 10 pF filter sits on ntop.
     - project rows ramp_peak (100 us ramps at 2.7 V and 5.5 V), ramp_peak_slow (1 ms to 2.7 V) and dip_peak (dips to 2.0 V, 1.5 V, 1.0 V and 0 V, 1 us and 10 us edges) at every corner, in the whole run; the design note on supply dips and ramps
   * - 18
     - A supply step from 5.5 V to 2.7 V and back with 1 us edges moved VREF by -6.3% and +5.8% at ff_hot, and the supply-step deck never ran under signoff.
     - a supply monitor trips on a USB attach or detach
     - The deck starts from {vdd}, and the ntop filter halves the excursion.
     - project row step_error at every corner and at 2.7 V and 5.5 V, in the whole run
   * - 19
     - At ss_cold and 2.7 V the amplifier's Vgs/R bias kept 17 mV and 14 mV of Vds - Vdsat on two devices.
     - a row one step from failing at the supply floor
     - The bias's NMOS pair is wide and near weak inversion and the cascode-bias resistor is longer.
     - ``make headroom`` (Vds - Vdsat of every device at 2.7 V, recorded; the clamp replica and the start-up's sense copy, which compare currents, are left out); project row supply_floor on the extracted leaves (finding 25)
   * - 20
     - R1's units were wired through thinner metal than R2's, so the RC-extracted R2/R1 read 9.35 against 9.45 to 9.55, and metal's temperature coefficient added drift.
     - hidden accuracy and drift error
     - Every unit carries the same via arrays and metal. The resistor leaf is RC-extracted in both configurations.
     - r2_r1_ratio on the RC extraction (``signoff/hearef_core.toml``); fault_layout still caught; the design note on resistor wiring
   * - 21
     - The pair leaf's row judged only the offset sigma, so an open mirror drain (mean 3.43 mV) and swapped inputs passed.
     - a layout slip that the leaf's row can't see
     - The bench prints the mean offset and the gain's sign. The sinks and mirror were enlarged for about 0.4 mV of sigma.
     - pair_offset_mean and pair_gain_sign in ``signoff/hearef_core.toml``; fault_layout_mirror and fault_layout_pair; the design note on the pair's rows
   * - 22
     - Supply current was 32.4 uA at typical and 39.98 uA at ff_hot, 5.5 V. The start-up's pull-up and sense copy drew more as VDD rose.
     - margin below the 30% asked
     - Lower bias currents, a pull-up that mostly switches off after release, and 8 MOhm under the sense copy once released.
     - project rows supply_current_margin (28 uA at typical) and supply_current_corners (40 uA at every corner, 2.7 V and 5.5 V), in the whole run (26.4 uA and 31.8 uA); the design note on supply current
   * - 23
     - Microvolt steps in the error model were ngspice tolerance errors, one model test compared the search with itself, and the block noise at ss_cold and ff_hot used gains at 27 C. The datasheet lacked several figures.
     - figures an integrator needs, and a test that can't fail
     - Tight DC tolerances in the block decks and the model's sweep, known-answer tests, noise and gains at one temperature.
     - ``tests/test_model.py`` and ``tests/test_trim.py``; model at tt, ss_cold and ff_hot; the datasheet's sections Supply current, Output, Power-up and supply transits, Power-down and Noise, from the whole run and from ``make records``, each naming its run
   * - 24
     - On a fresh clone ``make`` failed, because the layout keys need the GDS.
     - a new user can't run the main job
     - ``make`` and ``make test`` install what is missing and build the layouts first.
     - ``make`` in a fresh clone with an empty HOME; .ci/run in a clean clone
   * - 30
     - The trim bench stopped any deck after 300 s of wall clock, so a busy machine failed CI.
     - CI fails on a busy or smaller machine
     - No limit in seconds in the project's benches. signoff's own time-out bounds a run.
     - ``tests/test_trim.py`` (no time-out is passed to a deck); .ci/run in a clean clone

Review of the plan for transits, power-down and the whole block
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - A row holding VREF at 2.5 V against 2.7 V can't see a starved bias, because every amplifier current is a copy of one bias and VREF rests on their ratios.
     - a row that can't fail
     - The line bench prints the supply current's change from 2.7 V to 2.6 V.
     - project row supply_floor, within 1% at every corner and at -40 C and 125 C, in the whole run
   * - 26
     - A power-down fault that leaves one branch without its switch is not caught, because every branch's gate is on pg or the amplifier's bias, which the switches already turn off.
     - a planted case that can't be caught
     - The planted slip leaves out the start-up's disable, so startb stays low with EN low and the amplifier's bias kick draws about 1.6 uA.
     - fault_power_down (``tests/cases/faults/startup_disable_missing.patch``) against off_current_typical
   * - 27
     - An EN pulled down like a TRIM pin stops working when the core is off: an open EN floats, a ramp couples it high, a starved inverter can't pass EN rising, and a biased pull-down costs at least 0.1 uA.
     - breaks the off and wake rows
     - EN's pull-down is a diode-connected NMOS with 4 MOhm that conducts only while EN is high, its inverters take no bias from the core, and 0.2 pF on the pin holds an open EN low through supply edges.
     - power_down at every corner: off_current_typical, off_current_hot, vref_off, wake and wake_peak at 2.7 V and 5.5 V, and open_en_typical and open_en_hot with EN open through a 1 us ramp and a 1 us step from 2.7 V to 5.5 V
   * - 28
     - A top-level wiring fault is either LVS's own or caught by nothing.
     - a planted case that catches nothing new
     - Two taps crossed in both the top netlist and its layout script, caught by trim_step_min.
     - pending with the drawing of the whole block (``signoff/pending``)
   * - 29
     - 1 ms ramps at every corner and supply end would add about 35 CPU-minutes.
     - CI time
     - 1 ms ramps at 2.7 V only, with a time step that follows the ramp.
     - ramp_peak_slow; .ci/run in a clean clone, timed in the README
   * - 31
     - Unloaded VREF floats while starting, so fast ramps and dips exceed 5%. Waking at 2.7 V, 125 C misses 30 us (tt, ss).
     - overstated datasheet
     - Datasheet and README state both as failing.
     - wake_margin row of ``signoff/pending``; unloaded case has none

Later changes found while designing are in the design notes: the cascode bias referred to VSS, the weak-inversion second stage and input pair, the cascode length, the amplifier's own bias and clamp, the cascodes' Vds, the name of the enable net, the supply dips and ramps, the supply current, the DC sweeps that landed on false states (the line bench now ramps its supply in a transient, and the trim bench solves each temperature afresh), the trim search's slots, and the output cascode's bias for PSRR.
