import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PRODUCT = ["tdc_decode.sv", "pi_filter.sv", "edge_counter.sv", "phase_detector.sv", "band_search.sv", "divider.sv",
           "loop_trim.sv", "band_step_meter.sv", "lock_detect.sv", "akita_logic.sv"]
TOP = PRODUCT + ["akita_regs.sv", "akita_top.sv"]
BENCHES = {
    "tb_akita_override": PRODUCT,
    "tb_akita_sequence": PRODUCT,
    "tb_akita_regs": TOP,
}


# the trim's weights, and the bare triangle without the drift term (51 times the triangle alone)
TRIM_WEIGHTS = """            5'd0:    weight = -9'sd128;
            5'd1:    weight = -9'sd61;
            5'd2:    weight = 9'sd6;
            5'd3:    weight = 9'sd73;
            5'd4:    weight = 9'sd140;
            5'd5:    weight = 9'sd105;
            5'd6:    weight = 9'sd70;
            5'd7:    weight = 9'sd35;
            5'd9:    weight = -9'sd35;
            5'd10:   weight = -9'sd70;
            5'd11:   weight = -9'sd105;
            5'd12:   weight = -9'sd140;
            5'd13:   weight = -9'sd73;
            5'd14:   weight = -9'sd6;
            5'd15:   weight = 9'sd61;
            5'd16:   weight = 9'sd128;"""
TRIM_WEIGHTS_WITHOUT_DRIFT = """            5'd0:    weight = 9'sd0;
            5'd1:    weight = 9'sd51;
            5'd2:    weight = 9'sd102;
            5'd3:    weight = 9'sd153;
            5'd4:    weight = 9'sd204;
            5'd5:    weight = 9'sd153;
            5'd6:    weight = 9'sd102;
            5'd7:    weight = 9'sd51;
            5'd9:    weight = -9'sd51;
            5'd10:   weight = -9'sd102;
            5'd11:   weight = -9'sd153;
            5'd12:   weight = -9'sd204;
            5'd13:   weight = -9'sd153;
            5'd14:   weight = -9'sd102;
            5'd15:   weight = -9'sd51;
            5'd16:   weight = 9'sd0;"""


def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is missing")


def run_bench(top, sources, folder):
    require("iverilog")
    require("vvp")
    image = folder / f"{top}.vvp"
    bench = ROOT / "tests" / "logic" / f"{top}.sv"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-s", top, "-o", str(image), str(bench),
         *map(str, sources)],
        capture_output=True, text=True, timeout=120,
    )
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def passed(output):
    lines = output.splitlines()
    return "PASS" in lines and "FAIL" not in lines and any(line.endswith(" 0 failures") for line in lines)


def mutant(folder, files, name, old, new):
    """A copy of the RTL with one planted bug in file name."""
    sources = []
    for file in files:
        text = (ROOT / "rtl" / file).read_text()
        if file == name:
            assert old in text, f"{old!r} not found in {file}"
            text = text.replace(old, new, 1)
        path = folder / file
        path.write_text(text)
        sources.append(path)
    return sources


@pytest.mark.parametrize("top", sorted(BENCHES))
def test_bench_passes(tmp_path, top):
    code, output = run_bench(top, [ROOT / "rtl" / file for file in BENCHES[top]], tmp_path)
    assert code == 0, output
    assert passed(output), output


@pytest.mark.parametrize("target", ["logic-override", "logic-sequence", "logic-regs", "logic-trim-lock"])
def test_make_target_passes(target):
    require("iverilog")
    result = subprocess.run(["make", "-C", str(ROOT), target], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr


SHARED_BUGS = [
    ("pi_filter.sv", "assign proportional = (20'($signed({1'b0, kp}) * code) <<< 2) + 20'({1'b0, kp} * quarters);",
     "assign proportional = -((20'($signed({1'b0, kp}) * code) <<< 2) + 20'({1'b0, kp} * quarters));"),
    ("pi_filter.sv", "assign step = (20'($signed({1'b0, ki}) * code) <<< 2) + 20'({1'b0, ki} * quarters);",
     "assign step = (20'($signed({1'b0, ki}) * code) <<< 3) + 20'({1'b0, ki} * quarters * 2);"),
    ("tdc_decode.sv", "code = early ? 5'sd8 : -5'sd8;", "code = 5'sd8;"),
    ("pi_filter.sv", "fine <= 7'd64;", "fine <= 7'bx;"),
]
SHARED_IDS = ["proportional-sign", "integral-gain-doubled", "saturation-sign", "unknown-reset"]


@pytest.mark.parametrize(
    "name, old, new",
    SHARED_BUGS + [
        ("akita_logic.sv", "                        timer <= '0;\n                        quiet <= '0;\n                        if (presets)",
         "                        timer <= '0;\n                        quiet <= '0;\n                        dco_en <= 1'b0;\n"
         "                        if (presets)"),
        ("akita_logic.sv", "assign run = !load && (state == PULLIN",
         "assign run = !load && (state == START || state == PULLIN"),
        ("akita_logic.sv", "kp = gain_override ? kp_value : kp_trim;", "kp = KP_ACQUIRE;"),
        ("akita_logic.sv", "p <= ratio_p;", "p <= 3'd5;"),
        ("pi_filter.sv", "(code == 5'sd0) ? 2'd1 : (code == -5'sd1) ? 2'd3 : 2'd2;",
         "(code == 5'sd0) ? 2'd3 : (code == -5'sd1) ? 2'd1 : 2'd2;"),
        ("pi_filter.sv", "(code == 5'sd0) ? 2'd1 : (code == -5'sd1) ? 2'd3 : 2'd2;",
         "(code == 5'sd0) ? 2'd2 : (code == -5'sd1) ? 2'd2 : 2'd2;"),
        ("pi_filter.sv", "assign quarters = !bank ?", "assign quarters = 1'b1 ?"),
        pytest.param(
            "akita_logic.sv", "if (presets && state != IDLE && !based && div_count != '0)",
            "if (presets && state != IDLE && !based)",
            marks=pytest.mark.xfail(strict=True, reason="listed miss: since a fault with both presets takes the "
                                    "count difference afresh, a baseline taken before the divider's first edge "
                                    "costs one slip and the override bench no longer sees it")),
    ],
    ids=SHARED_IDS + ["enable-dropped", "held-edge-missing", "override-gain-ignored", "ratio-ignored",
                      "inner-levels-swapped", "inner-levels-not-halved", "no-offset",
                      "baseline-before-divider"],
)
def test_product_override_bench_catches_planted_bug(tmp_path, name, old, new):
    code, output = run_bench("tb_akita_override", mutant(tmp_path, PRODUCT, name, old, new), tmp_path)
    assert not passed(output), output


@pytest.mark.parametrize(
    "name, old, new",
    [
        ("phase_detector.sv", "error = ahead ? 5'sd8 : -5'sd8;", "error = ahead ? -5'sd8 : 5'sd8;"),
        ("akita_logic.sv", "else if (hop_down)\n                    shift = $signed({1'b0, band_step});",
         "else if (hop_down)\n                    shift = -$signed({1'b0, band_step});"),
        ("akita_logic.sv", "numerator = 40'(steps_product) << 13;", "numerator = 40'(steps_product) << 12;"),
        ("band_step_meter.sv", "assign result = base + (scaled ^ {11{up}}) + 11'(up);",
         "assign result = base + (scaled ^ {11{up ^ (phase == RESULT)}}) + 11'(up ^ (phase == RESULT));"),
        ("band_search.sv", "too_slow <= band == 5'd0 && measured < WIDTH'(LONG);", "too_slow <= 1'b0;"),
        ("lock_detect.sv", "if (quiet != 6'(SETTLED - 1))", "if (quiet != 6'(SETTLED - 17))"),
        ("phase_detector.sv", "else if (extend && therm == 16'h0000 && !was_window)",
         "else if (1'b0 && therm == 16'h0000 && !was_window)"),
        ("phase_detector.sv", "error = late ? -5'sd8 : 5'sd8;", "error = late ? 5'sd8 : -5'sd8;"),
        ("phase_detector.sv", "else if (extend && reversed)", "else if (1'b0 && reversed)"),
        ("edge_counter.sv", "assign rise_gray = ~rise_captured_inverted;", "assign rise_gray = rise_sampled;"),
        ("phase_detector.sv", "assign slip = ref_gray != div_gray;", "assign slip = ref_gray != rise_gray;"),
        ("akita_logic.sv", "assign hop_down = near_bottom && measured && measured_band == band - 1'b1;",
         "assign hop_down = near_bottom;"),
        ("akita_logic.sv", "measured_band <= near_top ? band : band - 1'b1;", "measured_band <= band;"),
        ("loop_trim.sv", TRIM_WEIGHTS, TRIM_WEIGHTS_WITHOUT_DRIFT),
        ("loop_trim.sv", "size <= size_next;", "size <= size;"),
        ("loop_trim.sv", "probe <= probe_next;", "probe <= probe;"),
        ("akita_logic.sv", "MIDDLE + 23'(quotient);", "MIDDLE - 23'(quotient);"),
    ],
    ids=["slip-sign", "hop-sign", "gain-halved", "band-step-sign", "no-band-error-dropped", "lock-too-early",
         "half-ignored", "half-sign", "pulse-end-read-as-code", "rise-count-a-cycle-early", "slip-on-rising-edge",
         "hop-unmeasured", "hop-measured-transition", "trim-drift-weight", "trim-step-fixed",
         "trim-step-not-from-first-pair", "preset-offset-sign"],
)
def test_sequence_bench_catches_planted_bug(tmp_path, name, old, new):
    code, output = run_bench("tb_akita_sequence", mutant(tmp_path, PRODUCT, name, old, new), tmp_path)
    assert not passed(output), output


@pytest.mark.parametrize(
    "old, new",
    [
        ("pwdata[7:0] < 8'd16 || pwdata[7:0] > 8'd24", "pwdata[4:0] < 5'd16 || pwdata[4:0] > 5'd24"),
        ("pwdata[7:0] < 8'd16 || pwdata[7:0] > 8'd24", "pwdata[7:0] < 8'd16 || pwdata[7:0] > 8'd25"),
        ("assign mapped = address <= ID;", "assign mapped = 1'b1;"),
        ("|| address == GAINS_USED || address == ID;", "|| address == GAINS_USED;"),
        ("STATUS: if (pwdata[5]) clear_toggle <= !clear_toggle;", "STATUS: clear_toggle <= !clear_toggle;"),
        ("assign core_rst_n = rst_n && !hold && !hold_sync[1];", "assign core_rst_n = rst_n;"),
        ("assign core_rst_n = rst_n && !hold && !hold_sync[1];", "assign core_rst_n = rst_n && !hold;"),
        ("assign core_rst_n = rst_n && !hold && !hold_sync[1];", "assign core_rst_n = rst_n && !hold_sync[1];"),
        ("assign ratio_p = 3'(ratio >> 2);", "assign ratio_p = 3'(ratio >> 3);"),
        ("GAINS: {ki_value, kp_value} <= {pwdata[27:16], pwdata[11:0]};",
         "GAINS: {kp_value, ki_value} <= {pwdata[27:16], pwdata[11:0]};"),
    ],
    ids=["ratio-wraps", "ratio-25-taken", "unmapped-answered", "id-writable", "clear-on-zero", "hold-ignored",
         "hold-release-not-synchronised", "hold-let-go-by-rst-n", "p-from-wrong-bits", "gains-swapped"],
)
def test_register_bench_catches_planted_bug(tmp_path, old, new):
    code, output = run_bench("tb_akita_regs", mutant(tmp_path, TOP, "akita_regs.sv", old, new), tmp_path)
    assert not passed(output), output
