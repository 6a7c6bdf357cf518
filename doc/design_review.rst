Design review
=============

The first plan of ondrx24 was reviewed before any circuit was built. The review found seven faults by hand analysis with the kit's device models and the equations of "A 1.2-V 5.2-mW 20-30-GHz Wideband Receiver Front-End in 0.18-um CMOS" (Li, Kuo and Kuo), Sections II and III. Each was fixed in the plan, and no limit of the specification was eased. The table keeps each finding with the test or run that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The search kept a bit while the DAC with its half unit on stayed below I_REF, then dropped the half unit, so every code landed 0.5 to 1.5 LSB low (-10% at typical with the reference at 0.85).
     - High
     - The half unit is off during every comparison and on otherwise, on a base of 10.5 units, so the final code is the nearest step.
     - ``make test-fsm`` checks both edges of one step and the whole code table. Rows trim_error and trim_error_skewed.
   * - 2
     - The kit draws a 10% area sigma for every npn13G2, so a one-unit replica against Q1's eight units fails the 8% limit in about half the samples. The choke's DC resistance sat in Q1's emitter only.
     - High
     - Every mirror branch is degenerated to about 0.10 V by rppd with the choke counted in Q1's share, C_E bypasses Q1's resistor at RF, and Q_rep is 4 units powered in test mode only.
     - Row trim_error_mismatch (20 samples at each corner) and row lna_vcb at ss_cold. The trim bench prints untrimmed_error_pct.
   * - 3
     - Conversion gain at ss_hot came to 6.4 to 7.3 dB, since the trim holds I_C1 while 1/gm rises with temperature and the lossy ICR and the IF pole cost more than planned.
     - High
     - I_C1 is 0.58 mA, R_L is 500 Ω, C1 has no added cmim beyond a trim cell, and the ICR band is raised.
     - Rows conv_gain and function at ss_hot. ``make icr`` prints the gain budget of the ICR at nominal and at C and R within 10%.
   * - 4
     - With series-R coils the upper ICR mode is about 2 dB weak, so the droop reached 3.5 to 4 dB at the slow corners.
     - High
     - ``design/icr.py`` solves the network with the lossy coils, k is 0.33, Q is 4.85 and the band centre is 25 GHz.
     - Row rf_flatness at every corner. ``tests/test_icr.py`` checks the lossy network against a hand-solved case.
   * - 5
     - The quad could not be held at an LO extreme, because the LO is AC-coupled and every gate sits at V_G in an operating point. Held on, the 0.3 pF loads shorted the IF nodes at RF.
     - High
     - quad_bias has one gate return per LO phase and the test input quad_hold[1:0]. An rppd R_X in series with each quad output keeps the held-on input resistive.
     - The rfgain and noise benches hold the quad through quad_hold. rfgain prints the held-on input impedance at 24 GHz. Row rf_flatness.
   * - 6
     - Eight Nx = 1 units put 23 to 25 fF on the collector, not the planned 15 fF, so C1 cannot go below about 30 fF.
     - Medium
     - The LNA budget is 25 fF and rb + re at most 25 Ω. C1 of at least the device's own capacitance is a limit in ``design/icr.py``, and the band is tuned with L.
     - Bench collector_cap measures the collector capacitance, and ``make icr`` takes C1 from it. The extracted run follows once the core is drawn.
   * - 7
     - The sign-off run was estimated at 2.2 to 4.3 CPU-hours, over 30 minutes on 8 cores.
     - Medium
     - Only the trim and receiver benches run the comparator search, the other RF benches search four operating points, and p1db uses three short levels.
     - ``make test`` prints the time of each bench after the sign-off run.

Revision 2, after the first circuit
-----------------------------------

Simulation of the first transistor-level circuit found the faults below, and a reading of the revised plan by a reviewer who had no part in it added findings 8 and 9 and checked finding 10. A second reading of the plan found findings 11 to 13, and findings 14 to 16 came from the same simulation runs. Each is fixed in the circuit or the benches, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 8
     - The DAC's PMOS sat above the degenerated Q_ref at about 0.955 V, so at ss_cold they had 0.12 V across them and worked in triode, losing 15 to 21% of their current.
     - High
     - Q_ref's collector is the DAC node, and a PMOS follower in its own well drives the base line from it, so the DAC's drains sit one V_SG lower.
     - Rows follower_stability and follower_startup at every corner. Row trim_error_skewed.
   * - 9
     - The untrimmed current spread 1.57 over the corners, mostly from V_BE/R's drift and the rppd corner. With the reference skewed by 15% the DAC had to span 2.12, so the bottom step was 8.6% and the error at the range ends reached about 9% at 3σ.
     - High
     - The generator sums a delta-V_BE/R share from an 8:1 pair into each branch, so its drift is near zero and the spread is the rppd corner's 1.23. The DAC's base is 14.5 units and its range is centred on that spread.
     - Row trim_range (code 1 to 14 at every corner and skew). ``make trim-mismatch`` at tt, ss_hot at 1.15 and ff_cold at 0.85.
   * - 10
     - The noise figure was read against a source at the corner's temperature, T/T0 - 1 off. An inference that ss_cold would then exceed 9 dB does not hold.
     - Medium
     - The noise bench holds its 50 Ω source at 290 K at every corner.
     - Row nf_dsb at every corner.
   * - 11
     - Q1's emitter sat on rf_in with 0.10 V of DC, so a DC-coupled 50 Ω source or a DC-grounded antenna shunted R_E and tripled the LNA current.
     - High
     - A series cap_cmim C_in inside the core joins rf_in to the emitter node, and the choke is retuned with it. Every bench drives rf_in DC-coupled from 50 Ω.
     - Rows s11, power and trim_error with the DC-coupled source.
   * - 12
     - No row checked the trim result of the FSM with the transistor comparator and DAC, so a comparator output reaching the FSM inverted would pass every row.
     - High
     - The receiver bench fuses the FSM's code as a tester would, drops test_mode and measures Q1's current before it measures the gain.
     - Row receiver_trim at every corner. Planted fault fault_circuit_trim fails row trim_error.
   * - 13
     - A signed error or code difference meets a lone maximum when it is negative, so a current 20% low would pass.
     - Medium
     - error_pct, untrimmed_error_pct and lna_error_pct are magnitudes, and the signed error is printed apart for the mismatch statistics. The model's code_diff is a magnitude taken before any worst is picked.
     - Rows trim_error, trim_error_mismatch, trim_error_skewed and receiver_trim. The model's row trim_code_model, once built.
   * - 14
     - In mission mode the comparator's static preamplifier drew 36 µA and the power bench left the tester's 0.29 mA sinking through R_C, so the power figure read 1.25 mW.
     - Medium
     - replica_on switches the preamplifier's tail and loads off, and the iref pin is open in every mission-mode bench.
     - Row power at tt. The comparator bench raises replica_on 160 ns before the first strobe and must resolve 0.5% of I_REF both ways at every corner.
   * - 15
     - The ICR design script printed L1 = 1.275 nH against the netlist's 1.18 nH, because it counted the collector's wiring twice, left out the trim cmim and the damping rppd, and had no figure for the quad.
     - Medium
     - The script takes the collector and the held-on quad's capacitance from benches and counts every capacitance of the netlist, at a band centre of 26 GHz.
     - ``tests/test_icr.py`` compares the script's L1, L2, C1 and C2 with spice/icr.spice within 2%.
   * - 16
     - The stretch row sfdr had no bench and was not listed as open.
     - Low
     - It stands in signoff/pending until the model prints it.
     - signoff/pending, printed by CI.

Review of the built trim change
-------------------------------

The generator, the follower and the R_E units were read by a reviewer who had no part in them before the change was completed. Two of its three findings changed the circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - Ten units in Q_rep's share, in place of eight, moved the trim by about -1.8% at every corner, so the mean + 3σ at ff_cold with the reference at 0.85 came to about 8.9%.
     - High
     - The share returned to the count that centres tt, and the share is now set from the tt mean and its split between the two range ends, each setting judged by 100-sample runs.
     - ``make trim-mismatch``.
   * - 18
     - With a base of 15 units the nominal code at ff_cold with the reference at 0.85 was near 1.1, and the fast, hot, low-supply crossing could take it below 1.
     - Medium
     - The base is 14.5 units.
     - Row trim_range. ``make crossings``.
   * - 19
     - The choke's 21 Ω has no corner or temperature coefficient in the coil model, while the rppd share that stands for it has both, so the Q1 : Q_rep ratio moves by about ±1% between the rppd corners.
     - Low
     - None in the circuit. The term is entered in the trim budget, and Q1's current moves 0.45% for each ohm of the choke's DC resistance.
     - ``make trim-mismatch`` at ss_hot and ff_cold.

Review of the current-steering DAC
----------------------------------

On the extracted core the gate-switched DAC moved pbias at each code step, and the trim missed the FSM's settling window. The change to current steering was read, before it was built, by a reviewer who had no part in it, with runs of its own on the schematic. The rows below give its findings and what was built.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - NMOS steering switches whose source sits at the DAC node have too little gate drive at ss_cold. The DAC lost 14% at code 8 and 21% at code 15, and code 8 gave less current than code 7.
     - High
     - PMOS steering pairs with the bulk on vdd and 0.5 µm of width per unit, which hold each group's drain near one voltage.
     - Rows trim_range and trim_error at ss_cold. Bench follower_loop at every corner.
   * - 21
     - The sink switch closes with replica_on and moves pbias by about 8 mV one clock before the MSB trial, a replica error of 0.72% at tt and 1.48% at ss_hot at the first strobe.
     - High
     - The FSM waits 16 cycles after replica_on rises before the MSB trial.
     - ``tests/fsm/trim_fsm_tb.sv`` checks the wait. Row receiver_trim.
   * - 22
     - Leaving test mode opens the sink and moves Q1's current by -0.18% at tt and -0.43% at ss_hot 200 ns later.
     - Medium
     - The receiver bench lets mission mode settle for 400 ns before it averages Q1's current.
     - Row receiver_trim.
   * - 23
     - Wiring from the groups' drain lines to pbias would bring back part of the kick that the change removes.
     - Medium
     - None in the drawing. The extracted core puts 2.9 fF (bit 0) to 22.9 fF (bit 3) between pbias and the drain nets, most of it within the unit devices, and the PMOS switches keep each drain's step small. The trim on the extracted core gives the schematic's codes and errors at tt and ss_hot.
     - Bench trim on the extracted core, ``make trim-mismatch``.
   * - 24
     - The plan still describes gate switching with a base of 10.5 units.
     - Low
     - The design notes and this table describe the change. The plan is outside the project's files and stands in signoff/pending.
     - signoff/pending, printed by CI.

The reviewer also found that a sink held near the DAC node's voltage does not help NMOS switches, that the PMOS switches add no mismatch of note, and that mission-mode power is unchanged with the sink open.

Review of revision 3
--------------------

Revision 3 of the plan goes beyond the specification with linearity proven on the transistors, a standby mode and the blocks outside the core drawn. A reviewer who had no part in it read the plan and the netlists. Rows 25 to 29 are its findings 11 to 15, and rows 30 to 32 are the repairs that came before the linearity work. The standby mode is built with its tests, and the blocks outside the core are drawn, so row 26 is tested on the drawn comparator and generator.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - Standby falling while test_mode is high would restart the search on a bias that is still rising, so every bit is kept and the code ends near 15. A standby pulse shorter than a clock cycle would slip through the synchroniser.
     - High
     - Standby enters the logic asynchronously, and with test_mode high a new search waits 128 cycles (2.56 µs) after standby's release, longer than the worst wake-up of the bias (1.78 µs at ss_hot with the blocks drawn, row wake_current).
     - Rows standby_trim_error and standby_trim_range, the receiver bench with test mode raised in standby and standby falling at 200 ns at ss_cold (code 10, 2.89% with the blocks drawn). With the wait cut to one cycle on a copy of the FSM the same case ends at code 15 and +23.5%, which fails both rows. ``make test-fsm`` holds standby rising mid-search, pulses of 0.5 to 12 ns, standby with test_mode high and reset during standby, and the reset test fails on any unknown output with standby at either level.
   * - 26
     - Drawn and extracted, the comparator and the generator lose their nodesets, and the comparator's latch would rest at its metastable point.
     - High
     - A PMOS pulls held_n to vdd while replica_on is low and clears the latch, in place of its nodeset. The generator's drawn part (vbe_bias_core) has its branch nodes as ports, and the level above it (vbe_bias), which the macro and the block benches instantiate, holds the nodesets of the branch nodes, pbias and the amplifier's inner nets.
     - The comparator with no nodeset draws 0.91 nA at tt from its operating point with replica_on low, and 47.3 µA without the device (design notes, Latch at its metastable point). With the drawn comparator and generator simulated from their extractions, which keep no nodeset, the sign-off run meets rows standby_current_tt, standby_current, power and comparator_wake at every corner where they apply, and rows bias_stability, bias_startup and the generator's own bias_current find the generator's operating point at every corner. On the clean-clone run of commit 10fbac0 the standby current is 0.0035 µA at tt and 0.0055 µA at ss_hot, the worst corner.
   * - 27
     - A change behind Q1 acts at every corner, and ss_hot's conversion gain leaves about 2.3 dB for it, worth about 0.6 dB of IIP3.
     - High
     - Q1's input is the lever. Q1 runs at 1.5 times its current density with the mirror scaled (design notes, Linearity).
     - ``make two-tone`` at every corner. Rows nf_dsb, s11, rf_flatness and conv_gain at every corner.
   * - 28
     - A series resistance in Q1's emitter branch would carry DC, move the trim by about 0.45% per ohm and take V_CB at ss_cold near 0.02 V.
     - Medium
     - The resistance sits between rf_in and C_in and carries no DC. Every R_E and the DAC scale with the current, and the reference is 0.435 mA.
     - Rows trim_error, lna_vcb and s11. ``make trim-mismatch``.
   * - 29
     - A beat term added to a third-order term fitted from single tones would count the emitter's low-frequency path twice.
     - Medium
     - The model keeps its third-order term from single-tone levels at -40 and -26 dBm and adds no beat term. The transistor two-tone is read only when settled, converged and at levels with a slope of 3.
     - ``make two-tone`` against the model's iip3_dbm at every corner (doc/two_tone.md).
   * - 30
     - The 10 GΩ node shunt stood in both configurations after its cause, Q_rep's floating emitter, was gone.
     - Medium
     - The shunt is out. Without it the noise bench's operating point after the mission-mode transient diverged at ss_cold, and the bench now resets before it (design notes, Linearity).
     - The sign-off run and ``make trim-mismatch`` without the shunt.
   * - 31
     - The product carried a zero-volt source in the ICR's feed so that the benches could read Q1's collector current.
     - Low
     - The ICR's feed is a port of the analog half, tied to vdd by the top, and each bench senses Q1's current through a source of its own.
     - Rows trim_error and receiver_trim.
   * - 32
     - The plan described the DAC as gate switching with a base of 10.5 units.
     - Low
     - The plan now gives the current-steering DAC with its base of 14.5 units.
     - signoff/pending no longer lists it.

Review of the linearity change
------------------------------

Two reviewers, each with no part in the change it read, worked through the proposals with runs of their own on the extracted core before they were built. The first read attempt 1 of the design notes (Linearity), twelve units of Q1 at the former density, and its findings turned the change to attempt 2. The second read attempt 2.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 33
     - Twelve units of Q1 put 43.8 fF on the collector, and with a 17.5 Ω series resistance the DSB noise figure at ss_hot reached 9.38 dB against the specification's 9 dB. The core's own row on the collector capacitance (at most 35 fF) would fail too.
     - High
     - Q1 keeps eight units at 1.5 times the density, so the collector and the ICR stay as they were, and the series resistance is 14 Ω.
     - Rows nf_dsb and s11 at every corner. The core's row collector_cap.
   * - 34
     - With the higher linearity the planted fault fault_circuit_gain (the quad bias's drop resistor ten times too long) left the model's IIP3 above -12 dBm at every corner.
     - High
     - None in the fault. On attempt 2 the same slip takes the model's IIP3 at ff_cold to -12.43 dBm, which fails row iip3.
     - fault_circuit_gain in the sign-off run.
   * - 35
     - The model held the ICR's primary at 1.075 nH, and benches kept their own 1.4 nH choke and 1 kΩ replica load.
     - Medium
     - The model's primary follows the netlist (1.10 nH), the choke is one subcircuit that every bench takes (spice/choke.spice), and the replica loads are R_C/2.
     - Row model_agreement at every corner.
   * - 36
     - A DAC unit of 2.325 µm gave 3% less than 1.5 times the former unit against the generator's mirror and moved every code's threshold up by 0.8 code, to within 0.34% of code 15 at ss_hot with the reference at 1.15.
     - Medium
     - The DAC unit is 2.4 µm.
     - Row trim_range at every corner and skew. ``make trim-mismatch``.
   * - 37
     - The droop at ff_cold was 2.59 dB against the 2.5 dB that the corners are closed to.
     - Medium
     - The ICR is centred at 25.8 GHz (L1 1.10 nH).
     - Row rf_flatness at every corner.
   * - 38
     - The noise bench lost its operating point at ss_cold, before and after the change.
     - Low
     - The bench resets before that operating point (row 30).
     - Row nf_dsb at ss_cold.

On attempt 2 the second reviewer found the branch ratios following unit counts (Q1 to Q_ref 7.98 to 8.04 over the corners), the follower's phase margin at 83.6° or more, Q1's V_CE peak at -22 dBm at ff_cold at 1.48 V, the comparator resolving 0.5% of the 0.435 mA reference at every corner, and the supply power at tt within 1.3 mW. Neither reviewer ran a transistor two-tone, the 100-sample trim on the extracted core or the crossings.

Standby mode and the repairs before it
--------------------------------------

The repairs came first. A reviewer who had no part in the standby mode then read its netlists, benches, rows, logic and planted fault, and ran benches of its own at single corners, and rows 42 to 47 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 39
     - A file holding a process id from a run stood at the project's root.
     - Low
     - The file is gone, and ``make test`` fails when a run leaves a file that git does not know outside build/ (tools/stray_files.sh).
     - tests/test_stray_files.py. The clean-clone run on commit 26d9237 printed stray_files = 0.
   * - 40
     - At ss_cold the transistor two-tone's products moved by up to 3.6 dB where ngspice's truncation control cut steps short, so the convergence check was missed.
     - Medium
     - The two-tone decks take a uniform step (trtol 1e6) with the tight tolerances, and the check is the step halved on the same tolerances.
     - ``make two-tone``'s benches at ss_cold, whose half step moves the products by 0.137 dB (doc/two_tone.md, Uniform step at ss_cold).
   * - 41
     - CI's run had reached the sign-off's 30-minute aim, and the standby mode adds rows.
     - Medium
     - The standby rows come from one short bench and one receiver case at each slow corner. No bench needed shortening.
     - The clean-clone run on commit 9c85f7c took 14.0 minutes with one two-tone run beside it for 11 minutes (README, Results).
   * - 42
     - The PMOS that holds Q_rep's emitter at vdd in mission mode held it in standby too, with the base line at vss. It leaked 30 nA at tt through the open replica switch, 92% of the standby current, and held Q_rep's emitter junction reverse-biased by the whole supply.
     - Medium
     - A PMOS in series with the hold opens in standby (design notes, Replica's emitter held in standby).
     - Rows standby_current_tt and standby_current (3.0 nA at tt). The core's drc and lvs.
   * - 43
     - After power-up the FSM waits only 16 cycles after test_mode, while the bias takes up to 1.51 µs to settle after a supply ramp, so a tester that raises test_mode at once would trim on a rising bias.
     - Medium
     - The trim procedure raises test_mode no earlier than 5 µs after vdd reaches its range. A wait after every reset would add 2.56 µs to each run of the receiver bench, and the fault lies in the tester's sequence.
     - The datasheet's trim procedure, step 1. No run.
   * - 44
     - signoff would refuse the standby current at ss_cold, 0.3 nA, as a figure that seems to lack its unit's prefix.
     - Low
     - The standby bench lists standby_current_ua as printed.
     - Row standby_current at ss_cold.
   * - 45
     - The trim after standby was held at ss_cold alone, while the bias wakes as slowly at ss_hot (1.68 against 1.66 µs).
     - Low
     - Rows standby_trim_error and standby_trim_range hold ss_cold and ss_hot.
     - The receiver bench with test mode raised in standby at both corners.
   * - 46
     - On wake Q1's current overshoots by 12 to 21% for about 100 ns as the follower takes over the base line from the pull-up, which costs about 0.2 µs of the settling at the slow corners.
     - Low
     - None. The wake-up meets 2 µs at every corner, and the datasheet shows the curve.
     - Row wake_current.
   * - 47
     - The standby current leaves out the FSM's standard cells, which the benches simulate in Icarus.
     - Low
     - None in the circuit. The datasheet's standby figures say that they are the analog supply's.
     - No run.

The reviewer also found right that the standby current holds from 2 to 12 µs in standby and when standby is held from the start, that every node has a defined level in standby except the DAC node, whose drift leaves the wake-up within 5 ns, that Q1's current after the wake equals its mission-mode value, that the gain comparison's two runs differ only in the wake, that the receiver's case fails both rows with the wait after standby cut to one cycle, that the planted fault reads 21.7 µA at tt, and that the comparator's clearing device clears a held decision at the fs, ss and sf process corners at -40 and 85 C. It did not run mismatch samples of the wake-up.
