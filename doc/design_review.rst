.. written by doc/review_table.py; edit the table there and run it again

Design review findings
======================

Each finding of the design review has a test or a run that shows it once it is built. Until then it stands in
signoff/pending with what is missing. R1 to R14 come from the first review, L1 to L5 from the review of the layout
steps, V1 from the review of device voltages, T1 to T5 from the review of the second turn, S1 and S2 are the two cases
of the second review, and U1 to U6 come from the review of the third turn.

+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| Id  | Finding      | Failing case         | Severity | Fix            | Test or run                                  |
+=====+==============+======================+==========+================+==============================================+
| R1  | False low    | At tt and -40 C with | high     | Copy into A 5  | tests/test_sizer.py:                         |
|     | operating    | the copy into B 2 %  |          | % larger than  | test_copy_into_a_keeps_a_above_b             |
|     | region       | larger, V(A) - V(B)  |          | into B, held   | test_equal_copies_leave_no_margin            |
|     |              | stays below zero up  |          | above four     | test_larger_copy_into_b_leaves_the_low_state |
|     |              | to 63 % of the       |          | sigma of       | tests/test_mismatch.py:                      |
|     |              | operating point, so  |          | offset;        | test_design_holds_four_sigma                 |
|     |              | an early release     |          | start-up Monte | test_offset_against_monte_carlo              |
|     |              | leaves the loop near |          | Carlo rows at  | tests/test_startup.py:                       |
|     |              | a third of its       |          | -40 C.         | test_predicted_release_against_the_sweep     |
|     |              | current.             |          |                | row settling_mc                              |
|     |              |                      |          |                | row leaves_zero_mc                           |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| R2  | Figures not  | Devices are          | medium   | pull_na from a | tests/test_stab.py:                          |
|     | readable     | renumbered in the    |          | replica in the | test_break_of_a_flat_extracted_netlist       |
|     | after        | extracted netlist,   |          | bench biased   | test_bench_prints_its_figures                |
|     | extraction   | so a device probe    |          | by the probed  | tests/test_startup.py:                       |
|     |              | for pull_na voids    |          | PULLG and G;   | test_replica_reads_the_device_current        |
|     |              | the startup run, and |          | stab breaks G  | test_replica_of_another_size_is_told_apart   |
|     |              | the stab break of G  |          | by net name.   | row phase_margin                             |
|     |              | is an inner net.     |          |                | row startup_off                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| R3  | Negative     | On a 1 ms ramp the   | medium   | The control    | tests/test_settle.py:                        |
|     | settling on  | output is inside 1 % |          | lines give 0   | test_case_gives_its_hand_value               |
|     | the slow     | before the ramp      |          | inside the     | test_limit_just_past_and_just_inside         |
|     | ramp         | ends, so a figure    |          | ramp and the   | test_broken_recording_fails                  |
|     |              | from the ramp's end  |          | whole window   | row settling                                 |
|     |              | is about -240 us,    |          | when never     | row leaves_zero                              |
|     |              | and a start-up that  |          | settled.       |                                              |
|     |              | never settles voids  |          |                |                                              |
|     |              | its run.             |          |                |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| R4  | Drift proof  | At the zero-TC       | medium   | Sign and peak  | tests/test_proofs.py:                        |
|     | decided by   | design the drift is  |          | compared on    | test_drift_shape_on_tilted_copies            |
|     | model noise  | 0.24 % peak to peak, |          | copies with R0 | test_chosen_design_is_flat                   |
|     |              | and a 1 % change of  |          | times 0.9 and  | test_flatness_band_just_past                 |
|     |              | the PTAT term flips  |          | 1.1, the       |                                              |
|     |              | its sign.            |          | design only    |                                              |
|     |              |                      |          | within a       |                                              |
|     |              |                      |          | flatness band. |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| R5  | Shorted trim | A stuck low bit      | medium   | The fault      | tests/test_trim.py:                          |
|     | switch       | leaves errors within |          | shorts the     | test_shorted_msb_switch_fails_at_ss          |
|     |              | 1.6 %, because the   |          | MSB's VSS-side | test_stuck_bit_3_is_routed_around_at_ss      |
|     |              | search routes around |          | switch; LVS    | tests/test_trim_layout.py:                   |
|     |              | it, so no single     |          | catches a      | test_planted_short_joins_the_msb_switch      |
|     |              | short fails at tt.   |          | short in any   | fault shorted_trim_switch_lvs                |
|     |              |                      |          | switch.        | fault shorted_trim_switch                    |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| R6  | N = 1 fault  | N + 1 = 2 has no     | medium   | N = 1 laid out | tests/test_bjt_array.py:                     |
|     | and the trim | centred square       |          | as a pair with | test_ratio_one_is_a_pair_with_a_warning      |
|     | stops        | array, so the fault  |          | a warning; a   | tests/test_fault_patches.py:                 |
|     |              | copy breaks before   |          | command fault  | test_unit_ratio_flagged_entry                |
|     |              | it simulates, and    |          | for the check; | tests/test_trim.py:                          |
|     |              | the faults run the   |          | the search     | test_search_clamps_and_prints                |
|     |              | trim search to its   |          | clamps and     | fault unit_ratio                             |
|     |              | stops.               |          | prints.        | fault unit_ratio_flagged                     |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| R7  | Optuna       | One trial at seven   | medium   | The search     | tests/test_ci.py:                            |
|     | search in CI | corners with both    |          | runs only in   | test_no_corner_search_in_ci                  |
|     |              | start-up ramps takes |          | make size; CI  | tests/test_iref.py:                          |
|     |              | 20 to 90 s on 8      |          | runs the first | test_10u_netlist_converges_at_mid_code       |
|     |              | cores, so a search   |          | cut for 10 and | test_5u_netlist_converges_at_mid_code        |
|     |              | would break the CI   |          | 5 uA.          |                                              |
|     |              | budget.              |          |                |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| R8  | HBT corner   | A wcs npn13G2 raises | medium   | ss pairs res   | tests/test_corners.py:                       |
|     | paired the   | the output, so res   |          | wcs with hbt   | test_hbt_corners_against_the_review          |
|     | wrong way    | wcs with hbt wcs     |          | bcs and ff the | tests/test_search.py:                        |
|     |              | gave -8.6 % where    |          | reverse; the   | test_corners_add_the_crossed_pairings        |
|     |              | res wcs with hbt bcs |          | search also    | pending plan:study:crossings: the crossings  |
|     |              | gives -9.8 %.        |          | runs the       | study has not been run                       |
|     |              |                      |          | crossed        |                                              |
|     |              |                      |          | pairings.      |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| R9  | PSRR needs   | Any lag of the gate  | low      | The output     | tests/test_cascode.py:                       |
|     | gate-line    | line behind VDD eats |          | cascode sized  | test_committed_cascode_is_the_rules_choice   |
|     | decoupling   | the 46 dB that the   |          | for PSRR in a  | test_an_empty_table_is_refused               |
|     |              | output stage alone   |          | well of its    | tests/test_decoupling.py:                    |
|     |              | gives at 1 MHz.      |          | own; a 6 pF    | test_committed_pair_is_the_rules_choice      |
|     |              |                      |          | gate-line      | test_settling_just_past_the_row_is_refused   |
|     |              |                      |          | capacitor and  | run make size (power_keel.cascode) and make  |
|     |              |                      |          | the start-up's | decoupling                                   |
|     |              |                      |          | pull device    | row psrr_guard                               |
|     |              |                      |          | chosen on the  | fault gate_cap_to_vss                        |
|     |              |                      |          | extracted      |                                              |
|     |              |                      |          | macro,         |                                              |
|     |              |                      |          | settling       |                                              |
|     |              |                      |          | weighed.       |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| R10 | Sizer before | The corner search    | medium   | First cut and  | tests/test_sizer.py:                         |
|     | netlist      | simulates keel_iref, |          | netlist        | test_committed_file_is_the_first_cut         |
|     |              | but the netlist      |          | generator come | tests/test_iref.py:                          |
|     |              | generator was        |          | before the     | test_output_current_against_ngspice          |
|     |              | planned after the    |          | search.        |                                              |
|     |              | sizer.               |          |                |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| R11 | Resistor mix | A zero-TC mix with   | medium   | Templates for  | tests/test_resistor_templates.py:            |
|     | without      | rsil or rhigh could  |          | rppd, rsil and | test_pairs_at_the_pitch_are_drc_clean        |
|     | templates    | not be laid out, so  |          | rhigh; the     | tests/test_pcell_geometry.py:                |
|     |              | LVS of keel_core     |          | block is built | test_template_shapes_match_kit_pcell         |
|     |              | would fail.          |          | with two       | run signoff cells keel_res_rhigh and         |
|     |              |                      |          | mixes.         | keel_res_rsil                                |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| R12 | Met on the   | Without a macro      | medium   | keel_iref is   | fault halved_ptat                            |
|     | schematic    | layout a pending     |          | signed off on  | fault no_startup_pull                        |
|     | without a    | list that drops a    |          | its merged     | fault unit_ratio                             |
|     | layout       | row as met would     |          | extracted      | fault shorted_trim_switch                    |
|     |              | claim what no        |          | netlist, and   |                                              |
|     |              | extraction has       |          | each fault     |                                              |
|     |              | shown.               |          | fails a row of |                                              |
|     |              |                      |          | it.            |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| R13 | Fault        | A new make size      | medium   | make           | tests/test_fault_patches.py:                 |
|     | patches      | rewrites             |          | fault-patches  | test_committed_patch_is_current              |
|     | against a    | design/sizing.json,  |          | writes the two | test_patch_applies_cleanly                   |
|     | moving       | so a patch made      |          | patches from   |                                              |
|     | design file  | against the old file |          | the current    |                                              |
|     |              | no longer applies.   |          | file.          |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| R14 | First step   | CI ran signoff once  | medium   | keel_bjt alone | tests/test_ci.py:                            |
|     | and CI time  | for drc, lvs and pex |          | as the first   | test_make_runs_signoff_once_and_whole        |
|     |              | and again whole,     |          | step; CI runs  | test_ci_calls_make_and_no_signoff_of_its_own |
|     |              | doubling its longest |          | signoff once   |                                              |
|     |              | step.                |          | and whole.     |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| L1  | Input pair   | The pair's bulk is   | high     | An n-well of   | tests/test_amp_layout.py:                    |
|     | well         | its tail node, so a  |          | its own for    | test_wells_keep_nw_b1_apart                  |
|     |              | well shared with the |          | the pair, tied | run signoff cell keel_amp: drc (NW.b1) and   |
|     |              | VDD devices shorts   |          | to tail.       | lvs with the pair's bulk on tail             |
|     |              | the tail to VDD.     |          |                |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| L2  | Trim switch  | Neither switch works | high     | A trimcell     | tests/test_trimcell_bench.py:                |
|     | drops        | in triode, so a row  |          | bench prints   | test_switch_gated_by_vdd_fails_the_row       |
|     |              | holding its drop     |          | V(T) in each   | run bench trimcell (benches/trimcell.py)     |
|     |              | under 100 mV fails   |          | state against  | row trim_headroom                            |
|     |              | at every corner.     |          | the trim       |                                              |
|     |              |                      |          | copy's         |                                              |
|     |              |                      |          | headroom.      |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| L3  | Centroid     | One mirror finger    | medium   | The limit is   | tests/test_layout_check.py:                  |
|     | limits of    | moved by one pitch   |          | half the shift | test_mirror_with_a_b_finger_moved_one_row    |
|     | the MOS      | shifts B's centroid  |          | of one finger  | test_mos_centroid_limit                      |
|     | arrays       | by 0.11 um, inside   |          | moved by one   | test_matched_groups_in_both_orders           |
|     |              | the 0.5 um limit of  |          | pitch. The     | tests/test_plan.py:                          |
|     |              | keel_bjt.            |          | input pair has | test_pair_halves_share_one_centroid          |
|     |              |                      |          | an even finger | tests/test_amp_layout.py:                    |
|     |              |                      |          | count.         | test_pair_halves_share_one_centroid          |
|     |              |                      |          |                | fault mirror_row_swap                        |
|     |              |                      |          |                | fault pair_finger_swap                       |
|     |              |                      |          |                | tests/test_sizer.py:                         |
|     |              |                      |          |                | test_pair_fingers_are_even                   |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| L4  | Well ties    | Arrays tied only at  | medium   | Rows of n+     | tests/test_mirror_layout.py:                 |
|     | and dummies  | their ring break     |          | ties inside    | test_every_finger_of_every_group_is_placed   |
|     |              | LU.a, and dummies    |          | the arrays;    | run signoff cell keel_mirror: drc (LU.a) and |
|     |              | sharing diffusion    |          | dummies on     | lvs with its dummies dropped                 |
|     |              | stay in LVS.         |          | their          |                                              |
|     |              |                      |          | diffusion's    |                                              |
|     |              |                      |          | net.           |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| L5  | Start-up     | Labels below the top | medium   | PULLG and G    | tests/test_startup.py:                       |
|     | probes and   | cell vanish under a  |          | are ports of   | test_bench_prints_its_figures_at_tt          |
|     | cell benches | layout fault, so the |          | keel_startup,  | tests/test_iref_layout.py:                   |
|     |              | startup probes would |          | labelled in    | test_probes_are_labelled_in_the_top_cell     |
|     |              | void the run.        |          | the top cell;  | test_a_label_off_its_net_is_caught           |
|     |              |                      |          | bias and       | row bias_vbn                                 |
|     |              |                      |          | startupcell    | row bias_vcn                                 |
|     |              |                      |          | benches.       | row bias_vcp                                 |
|     |              |                      |          |                | row startup_release                          |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| V1  | Device       | The trim inverters'  | medium   | L of at least  | tests/test_voltages.py:                      |
|     | voltages at  | NMOS (L = 0.5 um)    |          | 0.6 um; a      | test_short_inverters_fail_short_gate         |
|     | 3.6 V        | see 3.6 V on the     |          | command bench  | test_committed_design_has_no_short_gate      |
|     |              | gate, rated from L = |          | holds device   | test_npn_vce_is_v_a_printed_by_ngspice       |
|     |              | 0.6 um.              |          | voltages at    | run bench devices (benches/devices.py)       |
|     |              |                      |          | 3.6 V.         | row npn_vce                                  |
|     |              |                      |          |                | row npn_veb_reverse                          |
|     |              |                      |          |                | row short_gate                               |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| T1  | Own rows     | An own row of        | high     | The locked     | row psrr_guard                               |
|     | before the   | keel_iref fails as a |          | list names the | row line_guard                               |
|     | layout       | whole without a      |          | own rows until | row trim_step_min                            |
|     |              | layout and could     |          | the layout;    | row trim_step_max                            |
|     |              | have no pending row. |          | their          | row npn_vce                                  |
|     |              |                      |          | /schematic     | row npn_veb_reverse                          |
|     |              |                      |          | items gate.    | row short_gate                               |
|     |              |                      |          |                | row ramp_vce                                 |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| T2  | Wiring       | A patch of the       | high     | Each wiring    | fault pair_bulk_on_vdd                       |
|     | faults on    | netlist generator    |          | patch rewires  | fault vcp_diode_open                         |
|     | the macro    | alone leaves the     |          | the layout     | fault vcp_diode_open_saturation              |
|     |              | layout correct, so   |          | generators     | fault output_cascode_on_g                    |
|     |              | the extracted row is |          | too, and is    | fault gate_cap_to_vss                        |
|     |              | met.                 |          | caught on its  |                                              |
|     |              |                      |          | own extracted  |                                              |
|     |              |                      |          | macro.         |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| T3  | PSRR budget  | The schematic leaves | medium   | 7 fF budgeted  | run signoff extract of keel_iref,            |
|     | for the      | about 12 fF on OUT   |          | for the        | keel_mirror and keel_trim: 5.06 fF on OUT,   |
|     | layout       | for the 35 dB row,   |          | layout; the    | 0.79 fF in keel_mirror, 2.17 fF in keel_trim |
|     |              | which the layout     |          | capacitor sits | and 2.10 fF of routing                       |
|     |              | could take whole.    |          | over no cell   | tests/test_iref_layout.py:                   |
|     |              |                      |          | that carries   | test_capacitor_keeps_off_the_out_cells       |
|     |              |                      |          | OUT.           | row psrr_guard                               |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| T4  | CI budget on | 40 minutes of        | medium   | Budgets in CPU | run .ci/run pinned to two cores with         |
|     | 2 cores      | signoff on 8 cores   |          | minutes: 80    | taskset: 43 min 12 s                         |
|     |              | is about 160 minutes |          | for signoff    | pending plan:review:T4: 233.5 CPU minutes on |
|     |              | on 2.                |          | run, 10 for    | a slower host                                |
|     |              |                      |          | the tests.     |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| T5  | Start-up     | V(B) includes the    | medium   | The ramp row   | row ramp_vce                                 |
|     | voltage node | drop on R0, so a     |          | holds V(A) and | run bench startup (benches/ramp.ctl)         |
|     |              | harmless overshoot   |          | V(QB).         | tests/test_iref_layout.py:                   |
|     |              | takes it over 1.0 V  |          |                | test_probes_are_labelled_in_the_top_cell     |
|     |              | at -40 C.            |          |                |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| S1  | Band of the  | A band centred on    | high     | Fixed: the     | tests/test_settle.py:                        |
|     | settling     | the output's own     |          | band is        | test_failed_starts_fail_their_row            |
|     | figures      | last value passes a  |          | centred on the | test_case_gives_its_hand_value               |
|     |              | sample stuck in the  |          | bench's own    | row leaves_zero_mc                           |
|     |              | false low state.     |          | operating      |                                              |
|     |              |                      |          | point.         |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| S2  | Dead or      | The trim rows see    | medium   | Fixed: every   | tests/test_trim.py:                          |
|     | swapped low  | only the code that   |          | step of the    | test_swapped_low_bits_fail_the_sweep         |
|     | trim bits    | the search picks, so |          | trim sweep     | test_step_just_past_fails                    |
|     |              | a swapped low bit    |          | between 0.5    | row trim_step_min                            |
|     |              | passes them.         |          | and 1.5 LSB at | row trim_step_max                            |
|     |              |                      |          | tt.            |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| U1  | The sf bus   | With the output      | high     | sf is gathered | run signoff extract of keel_iref: 0.84 fF    |
|     |              | cascode beside the   |          | beside VDD or  | from sf to A and 0.56 fF to B, of 147.8 fF   |
|     |              | array, the 59 drains |          | G, and the OUT | on sf, most of it to G and VDD               |
|     |              | gathered as sf       |          | budget counts  | row psrr_guard                               |
|     |              | follow VDD, and 29.7 |          | sf to nets     |                                              |
|     |              | fF from that bus to  |          | that do not    |                                              |
|     |              | A alone gives about  |          | follow VDD.    |                                              |
|     |              | 32 dB.               |          |                |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| U2  | The sf well  | The sf well's        | medium   | The psrr bench | tests/test_wells.py:                         |
|     | junction     | junction to the      |          | adds the kit's | test_pair_well_of_keel_amp_against_its_tiles |
|     |              | substrate is in no   |          | NWell diode of | tests/test_psrr_bench.py:                    |
|     |              | netlist, some 5 to   |          | every well off | test_diode_capacitance_against_hand_figure   |
|     |              | 10 fF from sf to     |          | VDD, its area  | row psrr_guard                               |
|     |              | VSS.                 |          | read from the  |                                              |
|     |              |                      |          | GDS.           |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| U3  | Wiring       | output_cascode_on_g  | medium   | The fault      | fault output_cascode_on_g                    |
|     | faults after | patched the shared   |          | patches the    | fault vcp_diode_open                         |
|     | the cascode  | loop of copies, and  |          | cascode's own  | fault vcp_diode_open_saturation              |
|     | change       | vcp_diode_open was   |          | line; a        | row saturation_margin                        |
|     |              | caught by 2 dB only. |          | saturation row | tests/test_voltages.py:                      |
|     |              |                      |          | catches a      | test_margin_either_side_of_the_row           |
|     |              |                      |          | collapsed VCP. | test_least_margin_in_both_orders             |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| U4  | The cost of  | Magic's netlist of   | high     | keel_iref is   | tests/test_merge.py:                         |
|     | the          | the macro holds      |          | signed off on  | test_merged_trim_run_agrees_with_magic       |
|     | extracted    | every finger, and    |          | our own        | test_stand_in_holds_devices_and_capacitors   |
|     | macro        | took 4.5 and 6.4     |          | netlist with   | run make merged, and signoff run with        |
|     |              | times the            |          | parallel       | extracted = $merged                          |
|     |              | schematic's CPU      |          | fingers        |                                              |
|     |              | time.                |          | merged.        |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| U5  | Figures for  | Every bench held OUT | medium   | A compliance   | tests/test_compliance.py:                    |
|     | the          | at 1.0 V, so no row  |          | bench over     | test_compliance_at_the_limit                 |
|     | Verilog-A    | judged the output at |          | codes and      | test_compliance_against_a_dc_sweep           |
|     | model and    | VDD - 1.0 V and no   |          | output         | row compliance                               |
|     | the          | model could be       |          | voltages, and  | pending plan:view:verilog_a: the model       |
|     | compliance   | fitted.              |          | an own row     | fitted to these figures                      |
|     |              |                      |          | compliance.    |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+
| U6  | Floorplan    | keel_mirror and      | low      | The floorplan  | tests/test_iref_layout.py:                   |
|     |              | keel_amp side by     |          | is computed    | test_floorplan_follows_a_larger_mirror       |
|     |              | side need 183 um,    |          | from the       | test_floorplan_makes_room_for_a_short_core   |
|     |              | more than the 130 um |          | cells' sizes,  | fault unit_ratio                             |
|     |              | planned.             |          | up to 190 um   |                                              |
|     |              |                      |          | by 190 um.     |                                              |
+-----+--------------+----------------------+----------+----------------+----------------------------------------------+

A random draw of nine netlist mutations, each run with the trim, temp, supply, stab, line and psrr benches at the locked
corners, left five that no binding row caught. Four are now faults that the own rows catch, and the fifth is tolerated
with the figures of that draw.

+----------------------------------------------+---------------------------------------------------------------------+
| Mutation                                     | Result                                                              |
+==============================================+=====================================================================+
| gate-line capacitor to VSS instead of VDD    | caught by psrr_guard (fault gate_cap_to_vss)                        |
+----------------------------------------------+---------------------------------------------------------------------+
| input pair bulk on VDD instead of the tail   | caught by psrr_guard (fault pair_bulk_on_vdd)                       |
+----------------------------------------------+---------------------------------------------------------------------+
| VCP diode's drain on VDD                     | caught by psrr_guard (fault vcp_diode_open)                         |
+----------------------------------------------+---------------------------------------------------------------------+
| output cascode gated by G instead of VCP     | caught by line_guard (fault output_cascode_on_g)                    |
+----------------------------------------------+---------------------------------------------------------------------+
| one of the 32 segments of R1A shorted        | tolerated: drift 0.94 %, trimmed error within 1.41 %, psrr and line |
|                                              | as designed                                                         |
+----------------------------------------------+---------------------------------------------------------------------+
