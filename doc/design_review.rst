Design review findings
======================

Each finding of the design review of the plan has a test or a run that covers it once it is built. Until then it stands in signoff/pending as ``plan:review:Rn`` with the reason.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Id
     - Finding
     - Covered by
   * - R1
     - False low operating region defeats the start-up
     - the copy into A is larger than the copy into B (42 against 39 fingers after the corner search), and ``tests/test_sizer.py::test_copy_into_a_keeps_a_above_b`` forces those currents into the schematic keel_core in ngspice and finds the least V(A) - V(B) from 0.5 uA up to 90 % of the operating point at -40, 27 and 125 C equal to the sizer's prediction; ``test_equal_copies_leave_no_margin`` and ``test_larger_copy_into_b_leaves_the_low_state`` show the case without the fix. The sizer holds that difference above four sigma of the amplifier offset and the copy mismatch at the tt, ss and ff pairings and at -40, 27 and 125 C, with sigma from the kit's Pelgrom coefficients; ``tests/test_mismatch.py`` checks the table and compares both sigmas with 40 Monte Carlo samples in ngspice. The start-up circuit releases between 1.04 and 3.9 uA of branch current, above the 0.5 uA floor of that margin, and ``tests/test_startup.py::test_release_inside_its_window_at_every_corner`` sweeps it at every corner and at -40, 27 and 125 C. The rows settling_mc and leaves_zero_mc run the startup bench on 40 fixed-seed samples at tt and -40 C in every ``signoff run``
   * - R2
     - Start-up and stability figures cannot be read on the extracted netlist
     - the stab command bench breaks the gate line G by net name in a flat copy of the netlist that signoff gives it. ``tests/test_stab.py::test_break_of_a_hierarchical_netlist`` and ``test_break_of_a_flat_extracted_netlist`` sort the terminals on G into the driving and the load side in both orders of appearance, the flat case with renumbered devices and the pieces G__1 and G__2, ``test_generated_netlist_breaks_at_the_amplifier_output`` does the same on netlist/keel_iref.spice, and ``test_break_fails_clearly`` covers a netlist without G, without a driver or load on G, or without keel_iref. ``test_bench_prints_its_figures`` runs benches/stab.py with the variables that signoff sets. ``test_phase_margin_agrees_with_the_step_response`` compares the bench's figure at tt with a step response and fails (87.0 against 73.42 degrees) because the loop is not second order. It is a strict xfail with the row ``miss:stab:step_response_at_design``. The startup bench reads pull_na from a replica of the pull device in the bench, biased from the probed PULLG and G, so no device name of the macro is needed. ``tests/test_startup.py::test_replica_reads_the_device_current`` compares it at tt with the drain current of the pull device itself, through a zero-volt source in a copy of the schematic, settled and held at zero, and ``test_replica_is_the_pull_device_of_the_design`` holds the replica to the sizes of design/sizing.json. PULLG and G still have to be labelled in the top cell of the macro layout
   * - R3
     - Settling figure is negative on the slow ramp
     - benches/settle.ctl computes settle_us and zero_settle_us in the control block from the last sample outside the 1 % band, with no measure that could void the run. ``tests/test_settle.py::test_case_gives_its_hand_value`` runs it on recorded outputs in ngspice and compares each figure with its hand value. An output that settles inside the slow ramp gives 0, and one that never settles or rests at 4 uA gives the whole window. ``test_limit_just_past_and_just_inside`` holds 20.5 us and 19.5 us against the 20 us of settling, and ``test_broken_recording_fails`` shows that a truncated or garbled recording fails. benches/startup.sp pulls the same lines in after each of its three transients, and the rows settling, leaves_zero, settling_mc and leaves_zero_mc judge its figures on the schematic in every ``signoff run``. The fault no_startup_pull leaves the pull device out and is caught by ``spec:leaves_zero/schematic``
   * - R4
     - Drift sign and peak proof decided by model noise
     - ``tests/test_proofs.py::test_drift_shape_on_tilted_copies`` compares the predicted sign and peak of the drift with the core bench on copies of keel_core with R0 times 0.9 and 1.1, and ``test_chosen_design_is_flat`` holds the chosen design, predicted and simulated, within the 1 % flatness band, with ``test_flatness_band_just_past`` as the case just past it
   * - R5
     - A shorted trim switch fails the trimmed spread only in the MSB
     - partly: ``tests/test_trim.py::test_shorted_msb_switch_fails_at_ss`` shorts the VSS-side switch of the MSB from drain to source in a copy of the schematic and runs the trim bench at ss_cold, where the search needs the MSB; the output then misses trimmed_spread, while the clean copy meets it. ``test_stuck_bit_3_is_routed_around_at_ss`` shorts the switch of bit 3 at ss_cold, whose code 24 holds bit 3; the search settles on another code and the error stays within 5 %, which is the review's case that a dead low bit is routed around. The fault shorted_trim_switch in the layout generator and its LVS entry come with the macro layout (``plan:review:R5``)
   * - R6
     - The N = 1 fault cannot be built or caught, and two faults drive the trim search to its stops
     - ``tests/test_bjt_array.py::test_ratio_one_is_a_pair_with_a_warning`` and ``tests/test_sizing.py::test_command_builds_the_pair_and_warns`` show that N = 1 is laid out as a pair with a warning and that the build still succeeds. The fault ``unit_ratio_flagged`` is a command entry that runs the sizer's check, and ``tests/test_check.py`` and ``tests/test_fault_patches.py::test_unit_ratio_flagged_entry`` show that the check passes the clean file and prints its N = 1 message on the patched one. The fault ``unit_ratio`` plants the same patch, rebuilds the netlist and is caught by ``spec:trimmed_spread/schematic``. The trim search stops at code 0 and code 31 and still prints its code and error. ``tests/test_trim.py::test_search_clamps_and_prints`` runs the trim bench on copies of the schematic with every resistor segment twice and half as long, so that even code 31 is below 10 uA and even code 0 above it, and the run is not voided
   * - R7
     - An optuna search inside CI breaks the 60-minute budget
     - the optuna search runs only in ``make size``, which then runs the startup bench once at every locked corner with ``signoff sim``, so no start-up transient is part of a trial; ``tests/test_ci.py::test_no_corner_search_in_ci`` holds ``make`` and ``make test`` free of it and every test's own search to one trial, and CI runs the sizer's first cut for 10 uA and 5 uA in ``tests/test_sizer.py`` with both netlists simulated at tt in ``tests/test_iref.py``
   * - R8
     - The HBT corner was paired the wrong way
     - ``tests/test_corners.py``: ngspice gives Vbe of one unit at 2.5 uA and 27 C at hbt_bcs, hbt_typ and hbt_wcs, compared with the review's 0.6835 V and 0.6976 V, and the locked ss corners are checked to pair res wcs with the low-Vbe HBT corner and the ff corners res bcs with the high-Vbe one; the corner search also runs ss_cold and ff_cold with the HBT section crossed, ``tests/test_search.py::test_corners_add_the_crossed_pairings``
   * - R9
     - PSRR at 1 MHz needs gate-line decoupling
     - ``power_keel.decoupling`` sizes the cap_cmim from the gate line to VDD with the psrr bench and the stab probe at the nine corners of the corner search (4 pF), and ``tests/test_decoupling.py`` checks its rule and holds the committed capacitor to it; the stretch row psrr stays unmet at ss_hot (39.62 dB against 40 dB), and the output stage that sets it is not changed (``plan:review:R9``)
   * - R10
     - The corner search needs a netlist that did not exist yet
     - the sizer's first cut (``power-keel size --first-cut``) and the netlist generator (``power-keel netlist``) come before the search; ``tests/test_sizer.py::test_committed_file_is_the_first_cut`` holds design/sizing.json to the first cut, and ``tests/test_iref.py`` and the supply and temp benches simulate the generated keel_iref
   * - R11
     - The resistor mix had no layout templates for rsil and rhigh
     - ``tests/test_resistor_templates.py`` draws rppd, rsil and rhigh segments and runs the kit's DRC on them; ``tests/test_pcell_geometry.py`` compares each with the SG13_dev PCell layer by layer; the signoff cells ``keel_res_rhigh`` and ``keel_res_rsil`` are resistor blocks built from the mixes in ``tests/cases/sizing_mix_rhigh.json`` and ``tests/cases/sizing_mix_rsil.json`` and go through signoff's DRC, LVS and extraction in every ``make`` run
   * - R12
     - Rows and faults could count as met on the schematic while keel_iref has no layout
     - partly: keel_iref keeps ``layout = ""``, the drift and supply_current rows stay pending with only their schematic items met, and the fault halved_ptat is configured with ``fails = "spec:drift/schematic"``; the rule stays open until the macro layout exists (``plan:review:R12``)
   * - R13
     - A new corner search breaks fault patches written against the old design file
     - ``make fault-patches`` writes the halved_ptat and unit_ratio patches from the current design/sizing.json. ``tests/test_fault_patches.py`` writes them again and fails, naming ``make fault-patches``, when the committed ones differ, and it applies each with ``patch -p1``
   * - R14
     - The first step did not fit its time, and CI ran signoff twice
     - ``tests/test_ci.py``: ``make -n all`` holds exactly one ``signoff run signoff/keel_iref.toml`` without ``--only``, and .ci/run runs no signoff of its own; the first step built keel_bjt alone
   * - L1
     - The input pair's bulk is the tail node, so a shared VDD well shorts the tail
     - not built yet: keel_amp has no layout (``plan:review:L1``)
   * - L2
     - The trim switches cannot show a drop under 100 mV
     - not built yet: the trimcell bench and its V(T) row come with keel_trim (``plan:review:L2``)
   * - L3
     - The HBT array's centroid limit passes a moved mirror finger
     - not built yet: the MOS arrays and their centroid limit come with keel_mirror (``plan:review:L3``)
   * - L4
     - A well tied only at its ring breaks LU.a, and cascode dummies that share diffusion stay in LVS
     - not built yet: keel_mirror has no layout (``plan:review:L4``)
   * - L5
     - The start-up probes would be labelled below the top cell, and keel_bias and keel_startup had no bench
     - partly: PULLG and G are nets of keel_iref's own subcircuit, so the startup bench probes them as ``v(xdut.pullg)`` and ``v(xdut.g)``; their labels in the top cell and the startupcell and bias benches come with the layouts (``plan:review:L5``)
   * - V1
     - The trim inverters' NMOS are shorter than their rated length
     - not built yet: the device-voltage command bench and its own rows (``plan:review:V1``). The start-up's pull device, whose gate sees the full supply, has L = 8 um

Cases from the second review
----------------------------

A second reading of the plan raised two cases.

The start-up figures did not say what the 1 % band is measured against. A bench that settles to 1 % of its own last value would pass a mismatch sample that sticks in the false low state. The startup bench therefore centres the band on the operating current of its own first operating point, solved for the same sample, code, supply and temperature with a nodeset of A at 0.68 V, and prints the whole window unless the output enters that band and stays in it. ``tests/test_settle.py::test_band_on_its_own_last_value_would_pass_the_false_low`` shows the case, and ``test_failed_starts_fail_their_row`` its fix. Result: fixed.

The trim rows look only at the code that the search picks, so a dead or swapped low trim bit would pass them. The trim sweep bench steps all 32 codes at 27 C and 3.3 V, and every step of the output must lie between 0.5 and 1.5 times the mean step, which also rules out a negative step. Until keel_iref has a layout the tests below hold its schematic to that, and the own signoff rows trim_step_min and trim_step_max on the extracted macro come with the layout (``plan:review:case2``). ``tests/test_trim.py::test_swapped_low_bits_fail_the_sweep`` exchanges TRIM0 and TRIM1 in a copy of the schematic, and the sweep fails both rows. ``test_step_just_inside_passes`` and ``test_step_just_past_fails`` run the bench's own arithmetic on recorded outputs with one step set to 0.51, 1.49, 0.49, 1.51 and -0.2 mean steps, ``test_backwards_trim_fails`` runs it on the outputs in reverse order, and ``test_committed_netlist_sweeps_within_the_rows`` runs the bench on the committed schematic.
