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
     - psrr from 10 Hz to 10 MHz at every corner and supply (psrr_1k 64.8 dB worst, flat below 1 kHz); loop; ``make supply_step`` for the 3.3 V to 3.8 V and 2.7 V to 5.5 V steps, both ways (recorded, no row)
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
     - pending with the model: model against transistors with the R1-branch PMOS 2% wider, the output PMOS 2% wider and a few mismatch seeds
   * - 5
     - The mismatch budget counted branch-ratio errors as PTAT and left out the resistor heads and the PNP's XTI, so trim leaves more than planned.
     - eats the stretch margin
     - Budget rewritten, sources at Vov 0.4 V and 280 um2, and the model carries k_out(T), k_B(T) and V_EB(I, T) of each device.
     - trim, 30 samples at typical (untrimmed sigma and trimmed accuracy); pending with the model: +3 mV on the output PMOS, +0.0115 on Q1's XTI and the per-sample breakdown
   * - 6
     - A start-up sink biased from VDD grows five times from 2.7 V to 5.5 V in the cold, never releases and leaves VREF near 1.45 V. No row powered up at 5.5 V in the cold.
     - breaks line_regulation at -40 C
     - The sink is 2 MOhm of res_high_po across the detector's Vgs, the pull-down on pg has a series res_high_po, the sense copy is cascoded on pcas, and startb holds the second stage off while starting.
     - power_on at 2.7 V and 5.5 V at every corner (startup, vref_corners); the project row startup_release holds the pull-down gate below 0.2 V after settling; line at -40 C and 125 C
   * - 7
     - Copying the amplifier's bias from pg closes local loops through pg, so a loop broken at pg can read a negative DC loop gain.
     - hazard
     - The loop bench breaks between the amplifier's output and pg with every pg-gated device on the pg side, and uses Tian's double injection, so the loading of pg is kept. The second stage runs in weak inversion so that its gm outweighs the pg copies that bias its sink. In a scratch loop run with pg held by an ideal source the margin was about 20 degrees higher, which is what the local loops still cost.
     - loop: the project row loop_gain_sign holds the DC loop gain positive and above 1000 at every corner and supply (18600 worst); phase_margin
   * - 8
     - .noise read at VREF passes through the tree's fully-on NMOS switches, which the kit gives negative thermal noise, so the figure reads low or nan.
     - wrong reported figure
     - Output noise is taken at the selected tap.
     - ``make noise``: .noise at tap8 and at VREF (both read 175 uV rms from 10 Hz to 100 kHz at typical in the recorded run); the listing of each device's share is pending with the model
   * - 9
     - The first stage's mirror load sat in an undrawn schematic leaf, so DRC, LVS and every extracted row could pass with no layout of the mirror, whose matching and out1 parasitics set the offset and the dominant pole.
     - hides a required layout
     - The PMOS mirror load is in hearef_amp_pair, the drawn leaf, with ports mir and out1.
     - pending with the drawn core: DRC, LVS and the extracted runs of hearef_amp_pair

Later changes found while designing are in the design notes: the cascode bias referred to VSS, the weak-inversion second stage and input pair, and the cascode length. None of them changes a block's ports.
