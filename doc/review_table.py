"""Writes doc/design_review.rst, the table of design review findings, as a grid table of at most 120 columns.

python3 doc/review_table.py [--check]
"""

import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "design_review.rst"

COLUMNS = (("Id", 3), ("Finding", 12), ("Failing case", 20), ("Severity", 8), ("Fix", 14), ("Test or run", 44))


def test(path, *names):
    return ("test", path, names)


def row(name):
    return ("row", name)


def fault(name):
    return ("fault", name)


def pending(key, what):
    return ("pending", key, what)


def run(text):
    return ("run", text)


# Id, finding, failing case, severity, fix, tests or runs
FINDINGS = [
    ("R1", "False low operating region",
     "At tt and -40 C with the copy into B 2 % larger, V(A) - V(B) stays below zero up to 63 % of the operating "
     "point, so an early release leaves the loop near a third of its current.",
     "high",
     "Copy into A 5 % larger than into B, held above four sigma of offset; start-up Monte Carlo rows at -40 C.",
     [test("tests/test_sizer.py", "test_copy_into_a_keeps_a_above_b", "test_equal_copies_leave_no_margin",
           "test_larger_copy_into_b_leaves_the_low_state"),
      test("tests/test_mismatch.py", "test_design_holds_four_sigma", "test_offset_against_monte_carlo"),
      test("tests/test_startup.py", "test_predicted_release_against_the_sweep"),
      row("settling_mc"), row("leaves_zero_mc")]),
    ("R2", "Figures not readable after extraction",
     "Devices are renumbered in the extracted netlist, so a device probe for pull_na voids the startup run, "
     "and the stab break of G is an inner net.",
     "medium",
     "pull_na from a replica in the bench biased by the probed PULLG and G; stab breaks G by net name.",
     [test("tests/test_stab.py", "test_break_of_a_flat_extracted_netlist", "test_bench_prints_its_figures"),
      test("tests/test_startup.py", "test_replica_reads_the_device_current",
           "test_replica_of_another_size_is_told_apart"),
      row("phase_margin"), row("startup_off")]),
    ("R3", "Negative settling on the slow ramp",
     "On a 1 ms ramp the output is inside 1 % before the ramp ends, so a figure from the ramp's end is about "
     "-240 us, and a start-up that never settles voids its run.",
     "medium",
     "The control lines give 0 inside the ramp and the whole window when never settled.",
     [test("tests/test_settle.py", "test_case_gives_its_hand_value", "test_limit_just_past_and_just_inside",
           "test_broken_recording_fails"),
      row("settling"), row("leaves_zero")]),
    ("R4", "Drift proof decided by model noise",
     "At the zero-TC design the drift is 0.24 % peak to peak, and a 1 % change of the PTAT term flips its sign.",
     "medium",
     "Sign and peak compared on copies with R0 times 0.9 and 1.1, the design only within a flatness band.",
     [test("tests/test_proofs.py", "test_drift_shape_on_tilted_copies", "test_chosen_design_is_flat",
           "test_flatness_band_just_past")]),
    ("R5", "Shorted trim switch",
     "A stuck low bit leaves errors within 1.6 %, because the search routes around it, so no single short fails "
     "at tt.",
     "medium",
     "The fault shorts the MSB's VSS-side switch; LVS catches a short in any switch.",
     [test("tests/test_trim.py", "test_shorted_msb_switch_fails_at_ss", "test_stuck_bit_3_is_routed_around_at_ss"),
      test("tests/test_trim_layout.py", "test_planted_short_joins_the_msb_switch"),
      fault("shorted_trim_switch_lvs"), fault("shorted_trim_switch")]),
    ("R6", "N = 1 fault and the trim stops",
     "N + 1 = 2 has no centred square array, so the fault copy breaks before it simulates, and the faults run "
     "the trim search to its stops.",
     "medium",
     "N = 1 laid out as a pair with a warning; a command fault for the check; the search clamps and prints.",
     [test("tests/test_bjt_array.py", "test_ratio_one_is_a_pair_with_a_warning"),
      test("tests/test_fault_patches.py", "test_unit_ratio_flagged_entry"),
      test("tests/test_trim.py", "test_search_clamps_and_prints"),
      fault("unit_ratio"), fault("unit_ratio_flagged")]),
    ("R7", "Optuna search in CI",
     "One trial at seven corners with both start-up ramps takes 20 to 90 s on 8 cores, so a search would break "
     "the CI budget.",
     "medium",
     "The search runs only in make size; CI runs the first cut for 10 and 5 uA.",
     [test("tests/test_ci.py", "test_no_corner_search_in_ci"),
      test("tests/test_iref.py", "test_10u_netlist_converges_at_mid_code", "test_5u_netlist_converges_at_mid_code")]),
    ("R8", "HBT corner paired the wrong way",
     "A wcs npn13G2 raises the output, so res wcs with hbt wcs gave -8.6 % where res wcs with hbt bcs gives "
     "-9.8 %.",
     "medium",
     "ss pairs res wcs with hbt bcs and ff the reverse; the search also runs the crossed pairings.",
     [test("tests/test_corners.py", "test_hbt_corners_against_the_review"),
      test("tests/test_search.py", "test_corners_add_the_crossed_pairings"),
      pending("plan:study:crossings", "the crossings study has not been run")]),
    ("R9", "PSRR needs gate-line decoupling",
     "Any lag of the gate line behind VDD eats the 46 dB that the output stage alone gives at 1 MHz.",
     "low",
     "The output cascode sized for PSRR in a well of its own; a 6 pF gate-line capacitor and the start-up's "
     "pull device chosen on the extracted macro, settling weighed.",
     [test("tests/test_cascode.py", "test_committed_cascode_is_the_rules_choice",
           "test_an_empty_table_is_refused"),
      test("tests/test_decoupling.py", "test_committed_pair_is_the_rules_choice",
           "test_settling_just_past_the_row_is_refused"),
      run("make size (power_keel.cascode) and make decoupling"), row("psrr_guard"), fault("gate_cap_to_vss")]),
    ("R10", "Sizer before netlist",
     "The corner search simulates keel_iref, but the netlist generator was planned after the sizer.",
     "medium",
     "First cut and netlist generator come before the search.",
     [test("tests/test_sizer.py", "test_committed_file_is_the_first_cut"),
      test("tests/test_iref.py", "test_output_current_against_ngspice")]),
    ("R11", "Resistor mix without templates",
     "A zero-TC mix with rsil or rhigh could not be laid out, so LVS of keel_core would fail.",
     "medium",
     "Templates for rppd, rsil and rhigh; the block is built with two mixes.",
     [test("tests/test_resistor_templates.py", "test_pairs_at_the_pitch_are_drc_clean"),
      test("tests/test_pcell_geometry.py", "test_template_shapes_match_kit_pcell"),
      run("signoff cells keel_res_rhigh and keel_res_rsil")]),
    ("R12", "Met on the schematic without a layout",
     "Without a macro layout a pending list that drops a row as met would claim what no extraction has shown.",
     "medium",
     "keel_iref is signed off on its merged extracted netlist, and each fault fails a row of it.",
     [fault("halved_ptat"), fault("no_startup_pull"), fault("unit_ratio"), fault("shorted_trim_switch")]),
    ("R13", "Fault patches against a moving design file",
     "A new make size rewrites design/sizing.json, so a patch made against the old file no longer applies.",
     "medium",
     "make fault-patches writes the two patches from the current file.",
     [test("tests/test_fault_patches.py", "test_committed_patch_is_current", "test_patch_applies_cleanly")]),
    ("R14", "First step and CI time",
     "CI ran signoff once for drc, lvs and pex and again whole, doubling its longest step.",
     "medium",
     "keel_bjt alone as the first step; CI runs signoff once and whole.",
     [test("tests/test_ci.py", "test_make_runs_signoff_once_and_whole",
           "test_ci_calls_make_and_no_signoff_of_its_own")]),
    ("L1", "Input pair well",
     "The pair's bulk is its tail node, so a well shared with the VDD devices shorts the tail to VDD.",
     "high",
     "An n-well of its own for the pair, tied to tail.",
     [test("tests/test_amp_layout.py", "test_wells_keep_nw_b1_apart"),
      run("signoff cell keel_amp: drc (NW.b1) and lvs with the pair's bulk on tail")]),
    ("L2", "Trim switch drops",
     "Neither switch works in triode, so a row holding its drop under 100 mV fails at every corner.",
     "high",
     "A trimcell bench prints V(T) in each state against the trim copy's headroom.",
     [test("tests/test_trimcell_bench.py", "test_switch_gated_by_vdd_fails_the_row"),
      run("bench trimcell (benches/trimcell.py)"), row("trim_headroom")]),
    ("L3", "Centroid limits of the MOS arrays",
     "One mirror finger moved by one pitch shifts B's centroid by 0.11 um, inside the 0.5 um limit of keel_bjt.",
     "medium",
     "The limit is half the shift of one finger moved by one pitch. The input pair has an even finger count.",
     [test("tests/test_layout_check.py", "test_mirror_with_a_b_finger_moved_one_row",
           "test_mos_centroid_limit", "test_matched_groups_in_both_orders"),
      test("tests/test_plan.py", "test_pair_halves_share_one_centroid"),
      test("tests/test_amp_layout.py", "test_pair_halves_share_one_centroid"),
      fault("mirror_row_swap"), fault("pair_finger_swap"),
      test("tests/test_sizer.py", "test_pair_fingers_are_even")]),
    ("L4", "Well ties and dummies",
     "Arrays tied only at their ring break LU.a, and dummies sharing diffusion stay in LVS.",
     "medium",
     "Rows of n+ ties inside the arrays; dummies on their diffusion's net.",
     [test("tests/test_mirror_layout.py", "test_every_finger_of_every_group_is_placed"),
      run("signoff cell keel_mirror: drc (LU.a) and lvs with its dummies dropped")]),
    ("L5", "Start-up probes and cell benches",
     "Labels below the top cell vanish under a layout fault, so the startup probes would void the run.",
     "medium",
     "PULLG and G are ports of keel_startup, labelled in the top cell; bias and startupcell benches.",
     [test("tests/test_startup.py", "test_bench_prints_its_figures_at_tt"),
      test("tests/test_iref_layout.py", "test_probes_are_labelled_in_the_top_cell",
           "test_a_label_off_its_net_is_caught"),
      row("bias_vbn"), row("bias_vcn"), row("bias_vcp"), row("startup_release")]),
    ("V1", "Device voltages at 3.6 V",
     "The trim inverters' NMOS (L = 0.5 um) see 3.6 V on the gate, rated from L = 0.6 um.",
     "medium",
     "L of at least 0.6 um; a command bench holds device voltages at 3.6 V.",
     [test("tests/test_voltages.py", "test_short_inverters_fail_short_gate",
           "test_committed_design_has_no_short_gate", "test_npn_vce_is_v_a_printed_by_ngspice"),
      run("bench devices (benches/devices.py)"),
      row("npn_vce"), row("npn_veb_reverse"), row("short_gate")]),
    ("T1", "Own rows before the layout",
     "An own row of keel_iref fails as a whole without a layout and could have no pending row.",
     "high",
     "The locked list names the own rows until the layout; their /schematic items gate.",
     [row("psrr_guard"), row("line_guard"), row("trim_step_min"), row("trim_step_max"), row("npn_vce"),
      row("npn_veb_reverse"), row("short_gate"), row("ramp_vce")]),
    ("T2", "Wiring faults on the macro",
     "A patch of the netlist generator alone leaves the layout correct, so the extracted row is met.",
     "high",
     "Each wiring patch rewires the layout generators too, and is caught on its own extracted macro.",
     [fault("pair_bulk_on_vdd"), fault("vcp_diode_open"), fault("vcp_diode_open_saturation"),
      fault("output_cascode_on_g"), fault("gate_cap_to_vss")]),
    ("T3", "PSRR budget for the layout",
     "The schematic leaves about 12 fF on OUT for the 35 dB row, which the layout could take whole.",
     "medium",
     "7 fF budgeted for the layout; the capacitor sits over no cell that carries OUT.",
     [run("signoff extract of keel_iref, keel_mirror and keel_trim: 5.06 fF on OUT, 0.79 fF in keel_mirror, "
          "2.17 fF in keel_trim and 2.10 fF of routing"),
      test("tests/test_iref_layout.py", "test_capacitor_keeps_off_the_out_cells"),
      row("psrr_guard")]),
    ("T4", "CI budget on 2 cores",
     "40 minutes of signoff on 8 cores is about 160 minutes on 2.",
     "medium",
     "Budgets in CPU minutes: 80 for signoff run, 10 for the tests.",
     [run(".ci/run pinned to two cores with taskset: 43 min 12 s"), pending("plan:review:T4", "233.5 CPU minutes on a slower host")]),
    ("T5", "Start-up voltage node",
     "V(B) includes the drop on R0, so a harmless overshoot takes it over 1.0 V at -40 C.",
     "medium",
     "The ramp row holds V(A) and V(QB).",
     [row("ramp_vce"), run("bench startup (benches/ramp.ctl)"),
      test("tests/test_iref_layout.py", "test_probes_are_labelled_in_the_top_cell")]),
    ("S1", "Band of the settling figures",
     "A band centred on the output's own last value passes a sample stuck in the false low state.",
     "high",
     "Fixed: the band is centred on the bench's own operating point.",
     [test("tests/test_settle.py", "test_failed_starts_fail_their_row", "test_case_gives_its_hand_value"),
      row("leaves_zero_mc")]),
    ("S2", "Dead or swapped low trim bits",
     "The trim rows see only the code that the search picks, so a swapped low bit passes them.",
     "medium",
     "Fixed: every step of the trim sweep between 0.5 and 1.5 LSB at tt.",
     [test("tests/test_trim.py", "test_swapped_low_bits_fail_the_sweep", "test_step_just_past_fails"),
      row("trim_step_min"), row("trim_step_max")]),
    ("U1", "The sf bus",
     "With the output cascode beside the array, the 59 drains gathered as sf follow VDD, and 29.7 fF from that "
     "bus to A alone gives about 32 dB.",
     "high",
     "sf is gathered beside VDD or G, and the OUT budget counts sf to nets that do not follow VDD.",
     [run("signoff extract of keel_iref: 0.84 fF from sf to A and 0.56 fF to B, of 147.8 fF on sf, most of it "
          "to G and VDD"),
      row("psrr_guard")]),
    ("U2", "The sf well junction",
     "The sf well's junction to the substrate is in no netlist, some 5 to 10 fF from sf to VSS.",
     "medium",
     "The psrr bench adds the kit's NWell diode of every well off VDD, its area read from the GDS.",
     [test("tests/test_wells.py", "test_pair_well_of_keel_amp_against_its_tiles"),
      test("tests/test_psrr_bench.py", "test_diode_capacitance_against_hand_figure"),
      row("psrr_guard")]),
    ("U3", "Wiring faults after the cascode change",
     "output_cascode_on_g patched the shared loop of copies, and vcp_diode_open was caught by 2 dB only.",
     "medium",
     "The fault patches the cascode's own line; a saturation row catches a collapsed VCP.",
     [fault("output_cascode_on_g"), fault("vcp_diode_open"), fault("vcp_diode_open_saturation"),
      row("saturation_margin"),
      test("tests/test_voltages.py", "test_margin_either_side_of_the_row", "test_least_margin_in_both_orders")]),
    ("U4", "The cost of the extracted macro",
     "Magic's netlist of the macro holds every finger, and took 4.5 and 6.4 times the schematic's CPU time.",
     "high",
     "keel_iref is signed off on our own netlist with parallel fingers merged.",
     [test("tests/test_merge.py", "test_merged_trim_run_agrees_with_magic",
           "test_stand_in_holds_devices_and_capacitors"),
      run("make merged, and signoff run with extracted = $merged")]),
    ("U5", "Figures for the Verilog-A model and the compliance",
     "Every bench held OUT at 1.0 V, so no row judged the output at VDD - 1.0 V and no model could be fitted.",
     "medium",
     "A compliance bench over codes and output voltages, and an own row compliance.",
     [test("tests/test_compliance.py", "test_compliance_at_the_limit", "test_compliance_against_a_dc_sweep"),
      row("compliance"), pending("plan:view:verilog_a", "the model fitted to these figures")]),
    ("U6", "Floorplan",
     "keel_mirror and keel_amp side by side need 183 um, more than the 130 um planned.",
     "low",
     "The floorplan is computed from the cells' sizes, up to 190 um by 190 um.",
     [test("tests/test_iref_layout.py", "test_floorplan_follows_a_larger_mirror",
           "test_floorplan_makes_room_for_a_short_core"),
      fault("unit_ratio")]),
]

# mutations of a random fault draw that no binding row caught
SURVIVORS = [
    ("gate-line capacitor to VSS instead of VDD", "caught by psrr_guard", fault("gate_cap_to_vss")),
    ("input pair bulk on VDD instead of the tail", "caught by psrr_guard", fault("pair_bulk_on_vdd")),
    ("VCP diode's drain on VDD", "caught by psrr_guard", fault("vcp_diode_open")),
    ("output cascode gated by G instead of VCP", "caught by line_guard", fault("output_cascode_on_g")),
    ("one of the 32 segments of R1A shorted",
     "tolerated: drift 0.94 %, trimmed error within 1.41 %, psrr and line as designed", None),
]


# text of the cells

def reference_lines(item):
    kind = item[0]
    if kind == "test":
        return [f"{item[1]}:", *item[2]]
    if kind == "pending":
        return [f"pending {item[1]}: {item[2]}"]
    return [f"{kind} {item[1]}"]


def cell_lines(text, width):
    lines = textwrap.wrap(text, width, break_long_words=False, break_on_hyphens=False)
    long = [line for line in lines if len(line) > width]
    if long:
        raise ValueError(f"'{long[0]}' does not fit a column of {width}")
    return lines


def grid(rows, columns=COLUMNS):
    widths = [width for _, width in columns]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    head = "+" + "+".join("=" * (width + 2) for width in widths) + "+"

    def block(cells):
        lines = []
        wrapped = []
        for cell, width in zip(cells, widths):
            parts = cell if isinstance(cell, list) else [cell]
            wrapped.append([line for part in parts for line in cell_lines(part, width)])
        for index in range(max(len(cell) for cell in wrapped)):
            lines.append("| " + " | ".join((cell[index] if index < len(cell) else "").ljust(width)
                                           for cell, width in zip(wrapped, widths)) + " |")
        return lines

    lines = [rule, *block([name for name, _ in columns]), head]
    for cells in rows:
        lines += block(cells)
        lines.append(rule)
    return lines


def text():
    rows = [[ident, finding, case, severity, fix, [line for item in refs for line in reference_lines(item)]]
            for ident, finding, case, severity, fix, refs in FINDINGS]
    survivors = [[mutation, result + (f" ({fault_ref[0]} {fault_ref[1]})" if fault_ref else "")]
                 for mutation, result, fault_ref in SURVIVORS]
    lines = [
        ".. written by doc/review_table.py; edit the table there and run it again",
        "",
        "Design review findings",
        "======================",
        "",
        *textwrap.wrap(
            "Each finding of the design review has a test or a run that shows it once it is built. Until then it "
            "stands in signoff/pending with what is missing. R1 to R14 come from the first review, L1 to L5 from "
            "the review of the layout steps, V1 from the review of device voltages, T1 to T5 from the review of "
            "the second turn, S1 and S2 are the two cases of the second review, and U1 to U6 come from the review "
            "of the third turn.", 120),
        "",
        *grid(rows),
        "",
        *textwrap.wrap(
            "A random draw of nine netlist mutations, each run with the trim, temp, supply, stab, line and psrr "
            "benches at the locked corners, left five that no binding row caught. Four are now faults that the "
            "own rows catch, and the fifth is tolerated with the figures of that draw.", 120),
        "",
        *grid(survivors, (("Mutation", 44), ("Result", 67))),
        "",
    ]
    return "\n".join(lines)


# references that must exist

def missing_references(root=ROOT):
    pending_keys = {line.split()[0] for line in (root / "signoff" / "pending").read_text().splitlines()
                    if line.strip() and not line.startswith("#")}
    config = tomllib.loads((root / "signoff" / "keel_iref.toml").read_text())
    limits = tomllib.loads((root / "signoff" / "keel_iref.limits.toml").read_text())
    rows = {spec["name"] for spec in config.get("spec", []) + limits.get("spec", [])}
    faults = {entry["name"] for entry in config.get("fault", [])}
    items = [item for finding in FINDINGS for item in finding[5]]
    items += [survivor[2] for survivor in SURVIVORS if survivor[2]]
    missing = []
    for item in items:
        kind = item[0]
        if kind == "test":
            path = root / item[1]
            source = path.read_text() if path.is_file() else ""
            missing += [f"{item[1]}::{name}" for name in item[2]
                        if not re.search(rf"^def {re.escape(name)}\(", source, re.M)]
        elif kind == "pending" and item[1] not in pending_keys:
            missing.append(f"pending {item[1]}")
        elif kind == "row" and item[1] not in rows:
            missing.append(f"row {item[1]}")
        elif kind == "fault" and item[1] not in faults:
            missing.append(f"fault {item[1]}")
    return list(dict.fromkeys(missing))


def main(argv):
    missing = missing_references()
    if missing:
        print("review_table: no such " + ", ".join(missing), file=sys.stderr)
        return 1
    if "--check" in argv:
        if OUTPUT.read_text() != text():
            print(f"review_table: {OUTPUT} is stale; run python3 doc/review_table.py", file=sys.stderr)
            return 1
        return 0
    OUTPUT.write_text(text())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
