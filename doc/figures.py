# -----------------------------------------------------------------------------
# figures.py      datasheet tables and layout pictures
# -----------------------------------------------------------------------------

import csv
import json
import os
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing.report import rst_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "integrator"
CORNERS = ["typical", "slow", "fast", "hot", "cold", "heavy"]

# Rows and bench figures of the OTA, in datasheet order
ROWS = ["dc_gain", "unity_gain", "phase_margin", "cm_phase_margin", "output_swing", "tail_headroom",
        "slew_rise", "slew_fall", "loaded_gain"]
FIGURES = [("ac", "idd_ua", "uA"), ("ac", "mirror_pole_mhz", "MHz"), ("ac", "pole_ratio", ""),
           ("op", "mirror_ratio_a", ""), ("op", "mirror_ratio_b", ""), ("op", "steer_share_a", ""),
           ("op", "cmfb_position", ""), ("op", "mirror_vds_v", "V"), ("op", "cascode_vds_v", "V"),
           ("op", "outcm_v", "V"), ("op", "rppd_cold_ratio", ""), ("op", "rppd_hot_ratio", "")]


def limits():
    specs = {}
    for name in ("signoff/integrator.limits.toml", "signoff/integrator.toml"):
        for spec in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            specs[spec["name"]] = spec
    return specs


def margin(spec, value):
    """Distance inside the nearer bound of a row; negative when outside."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances)


def values(path, specs):
    """Worst value per row and corner; a row printed twice keeps its worst."""
    table = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            # a row judged at bench parameters gives "corner name=value"
            row, corner = record["row"], record["where"].split()[0]
            if row not in specs or corner not in CORNERS or record["netlist"] != "layout":
                continue
            value = float(record["value"])
            key = (row, corner)
            if key not in table or margin(specs[row], value) < margin(specs[row], table[key]):
                table[key] = value
    return table


def bench_values(bench, name):
    """Every value of a figure per corner, in the order printed."""
    result = {}
    for corner in CORNERS:
        # a deck bench logs to run.log, a command bench to command.log
        logs = [RUN / "spec" / bench / corner / log for log in ("run.log", "command.log")]
        log = next((path for path in logs if path.is_file()), None)
        if log is None:
            continue
        for line in log.read_text().splitlines():
            if line.startswith(f"{name} = "):
                result.setdefault(corner, []).append(float(line.split("=")[1]))
    return result


def bench_figure(bench, name):
    return {corner: found[-1] for corner, found in bench_values(bench, name).items()}


def wiring(netlist, nets):
    """Total extracted wiring capacitance of each net in fF."""
    totals = dict.fromkeys(nets, 0.0)
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C") or len(fields) < 4:
            continue
        value = float(fields[3]) * 1e15
        for net in fields[1:3]:
            if net in totals:
                totals[net] += value
    return totals


def figures_rst(commit, stamp):
    specs = limits()
    table = values(RUN / "spec" / "values.csv", specs)
    header = ["Row", "Limit", "Unit"] + CORNERS + ["Worst margin"]
    rows = []
    for name in ROWS:
        spec = specs[name]
        bounds = [f"{sense} {spec[key]:g}" for key, sense in (("min", ">="), ("max", "<=")) if key in spec]
        cells = [table.get((name, corner)) for corner in CORNERS]
        measured = [cell for cell in cells if cell is not None]
        margin_text = f"{min(margin(spec, cell) for cell in measured):+.3g}" if measured else "not measured"
        rows.append([name, ", ".join(bounds), spec.get("unit", "")]
                    + ["-" if cell is None else f"{cell:.4g}" for cell in cells] + [margin_text])
    for bench, name, unit in FIGURES:
        result = bench_figure(bench, name)
        rows.append([f"{bench}.{name}", "", unit] + [f"{result[c]:.4g}" if c in result else "-" for c in CORNERS]
                    + [""])

    nets = ["d1a", "d1b", "qa", "qb", "pp", "pn", "outp", "outn", "tail", "cmfb", "cs", "cv"]
    caps = wiring(RUN / "netlists" / "ota.spice", nets)
    wiring_table = rst_table(["Net"] + nets, [["Wiring (fF)"] + [f"{caps[net]:.1f}" for net in nets]])

    report = json.loads((RUN / "report.json").read_text())
    area = report.get("figures", {}).get("ota.area_um2")
    lines = [
        ".. Generated by doc/figures.py from the sign-off run named below; do not edit.",
        "",
        f"Figures of ``signoff run signoff/integrator.toml`` at commit ``{commit}``, {stamp},",
        "on the extracted ``ota``. A dash marks a corner without a value.",
        "",
        rst_table(header, rows),
        "",
        f"The layout area is {area:.0f} um2." if area else "The layout area was not reported.",
        "The extraction of the same run puts the wiring capacitance below on the",
        "nets of the differential path, the tail and the CMFB output.",
        "",
        wiring_table,
        "",
    ]
    return "\n".join(lines)


def picture(gds, png, width=1600, aspect=0.35):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, int(width * aspect))


def trimcap_rst(commit, stamp):
    ron = bench_values("switch", "ron_kohm")
    units = ["``b1``, 1 unit", "``b2``, 2 units", "``b3``, 4 units"]
    ron_rows = [[unit] + [f"{ron[c][index]:.3g}" if len(ron.get(c, [])) == 3 else "-" for c in CORNERS]
                for index, unit in enumerate(units)]
    codes = [bench_figure("codecap", f"c{code}_ff").get("typical") for code in range(8)]
    code_rows = [[str(code), "-" if value is None else f"{value:.1f}",
                  "-" if value is None or codes[0] is None else f"{value / codes[0]:.3f}"]
                 for code, value in enumerate(codes)]
    report = json.loads((RUN / "report.json").read_text())
    area = report.get("figures", {}).get("trimcap.area_um2")
    lines = [
        ".. Generated by doc/figures.py from the sign-off run named below; do not edit.",
        "",
        f"Figures of ``signoff run signoff/integrator.toml`` at commit ``{commit}``, {stamp},",
        "on the extracted ``trimcap``. The switch resistance of each unit is listed below",
        "in kohm, against the limit of 5 kohm.",
        "",
        rst_table(["Unit"] + CORNERS, ron_rows),
        "",
        "The capacitance from ``in`` to ``out`` of every code at the typical corner is",
        "listed below, with its ratio to code 0.",
        "",
        rst_table(["Code", "C (fF)", "C / C(0)"], code_rows),
        "",
        f"The layout area is {area:.0f} um2." if area else "The layout area was not reported.",
        "",
    ]
    return "\n".join(lines)


def log_values(folder, name):
    """Values of a figure in one run folder's log, in the order printed."""
    log = RUN / "spec" / folder / "run.log"
    if not log.is_file():
        return []
    return [float(line.split("=")[1]) for line in log.read_text().splitlines() if line.startswith(f"{name} = ")]


def fixed(values, index=0, places=2):
    return f"{values[index]:.{places}f}" if len(values) > index else "-"


def cell(values, index=0, digits=3):
    return f"{values[index]:.{digits}g}" if len(values) > index else "-"


TARGET_NS = 5.0


def ends(ladder, target=TARGET_NS, limit=5.0):
    """How far a part may be spread beyond this ladder before code 0 leaves
    it above the limit, and before code 7 leaves it below, in %."""
    return (100 * ((1 + limit / 100) * target / ladder[0] - 1),
            100 * (1 - (1 - limit / 100) * target / ladder[7]))


def integrator_rst(commit, stamp):
    ladder_rows, end_rows = [], []
    for corner in CORNERS:
        rungs = [log_values(f"ladder/{corner}", f"rc{code}_ns") for code in range(8)]
        steps = "-"
        if all(rungs):
            values = [rung[0] for rung in rungs]
            steps = f"{100 * max(later / earlier - 1 for earlier, later in zip(values, values[1:])):.2f}"
            low, high = ends(values)
            end_rows.append([corner, f"{values[0]:.3f}", f"{low:+.1f}", f"{values[7]:.3f}", f"{high:+.1f}"])
        ladder_rows.append([corner] + [cell(rung, digits=4) for rung in rungs]
                           + [steps, cell(log_values(f"ladder/{corner}", "range_error_pct"))])
    trim_rows, coefficient_rows = [], []
    for corner in CORNERS:
        folder = f"trim/{corner}"
        errors = log_values(folder, "rc_error_pct")
        trim_rows.append([corner, cell(log_values(folder, "rc_code3_ns"), digits=4),
                          cell(log_values(folder, "ratio"), digits=4), cell(log_values(folder, "code")),
                          cell(errors, 0), cell(log_values(folder, "moved_temp_c")), cell(errors, 1)])
        coefficient_rows.append([corner, cell(log_values(folder, "code")),
                                 cell(log_values(folder, "rc_trimmed_ns"), digits=4),
                                 cell(log_values(folder, "dc_gain")), cell(log_values(folder, "phase_lag_10mhz_deg")),
                                 cell(log_values(folder, "phase_lag_30mhz_deg")),
                                 cell(log_values(folder, "ota_in_place_ugf_mhz")),
                                 cell(log_values(folder, "ota_tau_ns"))])
    samples = []
    with open(RUN / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] == "rc_trim_mismatch" and record["netlist"] == "layout":
                samples.append(float(record["value"]))
    codes = [log_values(path.parent.relative_to(RUN / "spec").as_posix(), "code")
             for path in sorted((RUN / "spec" / "trim").glob("typical_sample_*/run.log"))]
    held = sum(1 for code in codes if code == [3.0])
    loop_rows = []
    for corner in CORNERS:
        for code in (0, 7):
            folder = f"loopgain/{corner}_code_{code}"
            margins = log_values(folder, "pm_deg")
            loop_rows.append([corner, str(code), cell(log_values(folder, "diff_ugf_mhz"), digits=4),
                              cell(margins, 0), cell(log_values(folder, "cm_ugf_mhz"), digits=4), cell(margins, 1)])
    transfer_rows = []
    for corner in CORNERS:
        transfer, reset = f"transfer/{corner}", f"reset/{corner}"
        transfer_rows.append([corner, cell(log_values(transfer, "peak_gain"), digits=4),
                              cell(log_values(transfer, "reach_positive_v")),
                              cell(log_values(transfer, "reach_negative_v")),
                              cell(log_values(reset, "ron_output_kohm")), cell(log_values(reset, "ron_summing_kohm")),
                              cell(log_values(reset, "residual_pct"), digits=2)])
    report = json.loads((RUN / "report.json").read_text())
    area = report.get("figures", {}).get("integrator.area_um2")
    spread = (f"{min(samples):+.2f} % to {max(samples):+.2f} %" if samples else "not measured")
    lines = [
        ".. Generated by doc/figures.py from the sign-off run named below; do not edit.",
        "",
        f"Figures of ``signoff run signoff/integrator.toml`` at commit ``{commit}``, {stamp},",
        "on the extracted ``integrator``. The code ladder of the ``ladder`` bench is listed",
        "below as the in-band RC in ns, with its largest relative step and the worst error",
        "that the committed table leaves over a spread of 0.8 to 1.2 (row ``rc_trim_range``,",
        "-5 % to +5 %).",
        "",
        rst_table(["Corner"] + [f"RC({code})" for code in range(8)] + ["Step (%)", "Range error (%)"],
                  ladder_rows),
        "",
        "The ends of each corner's ladder are listed below against the 5.0 ns target: how",
        "much further a part may be spread before code 0 leaves it more than 5 % high, and",
        "before code 7 leaves it more than 5 % low.",
        "",
        rst_table(["Corner", "RC(0) (ns)", "Room at code 0 (%)", "RC(7) (ns)", "Room at code 7 (%)"], end_rows),
        "",
        "The ``trim`` bench gives the RC at code 3 (ns), its ratio to the target, the code",
        "that the table gives, the error after trim (row ``rc_trim``), and the error of",
        "the same code after the junction temperature has moved by 20 K.",
        "",
        rst_table(["Corner", "RC(3)", "Ratio", "Code", "Error (%)", "Moved to (C)", "Error (%)"], trim_rows),
        "",
        f"Over the {len(codes)} mismatch samples at ``typical`` (row ``rc_trim_mismatch``) the",
        f"error after trim and after the move runs from {spread}, and {held} samples",
        "keep code 3.",
        "",
        "After calibration the ``trim`` bench gives the loop coefficients below: the code, the",
        "in-band RC (ns), the DC gain into the 50 kohm loads, the phase lag (deg) beyond 90 deg",
        "at 10 MHz and 30 MHz, the OTA's unity gain in place (MHz) and its output time constant",
        "in place (ns). ``make coefficients`` writes the same figures to",
        "``blocks/integrator/coefficients.csv`` for the behavioural loop.",
        "",
        rst_table(["Corner", "Code", "RC", "DC gain", "Lag 10 MHz", "Lag 30 MHz", "OTA in place",
                   "OTA tau"], coefficient_rows),
        "",
        "The ``loopgain`` bench gives the unity-gain frequency (MHz) and the phase margin",
        "(deg) of the differential and the common-mode loop (row ``loop_phase_margin``,",
        "at least 45 deg).",
        "",
        rst_table(["Corner", "Code", "Diff. UGF", "Diff. PM", "CM UGF", "CM PM"], loop_rows),
        "",
        "The ``transfer`` bench gives the peak DC gain into the 50 kohm loads and the",
        "differential output (V) of each sign where that gain has halved (row",
        "``dc_transfer``, at least 0.30 V). The ``reset`` bench gives the resistance",
        "(kohm) of the output and the summing-node switch (row ``reset_resistance``, at",
        "most 5 kohm) and the share (%) of the arrays' differential charge left after",
        "the 6 ns reset (row ``reset_clear``, at most 1 %).",
        "",
        rst_table(["Corner", "Peak gain", "Reach + (V)", "Reach - (V)", "Output switch", "Summing switch",
                   "Left (%)"], transfer_rows),
        "",
        f"The layout area is {area:.0f} um2." if area else "The layout area was not reported.",
        "",
    ]
    return "\n".join(lines)


def bias_rst(commit, stamp):
    law_rows = []
    for corner in CORNERS:
        folder = f"biasout/{corner}"
        law_rows.append([corner, cell(log_values(folder, "out_ua"), digits=4), cell(log_values(folder, "law_ua"), digits=4),
                         cell(log_values(folder, "law_pct"), digits=3), fixed(log_values(folder, "spread_pct"))])
    supply_rows = []
    for corner in CORNERS:
        row = [corner]
        for ramp in (1, 1000):
            folder = f"supply/{corner}_ramp_ns_{ramp}"
            values = log_values(folder, "idd_ua")
            row += [cell(values, 0, 4), cell(values, 1, 4), cell(log_values(folder, "held_idd_ua"), digits=3)]
        row.append(cell(log_values(f"supply/{corner}_ramp_ns_1", "bias_ua"), digits=4))
        supply_rows.append(row)
    samples = [log_values(path.parent.relative_to(RUN / "spec").as_posix(), name)
               for path in sorted((RUN / "spec" / "biasout").glob("typical_sample_*/run.log"))
               for name in ("law_pct", "spread_pct")]
    laws = [values[0] for values in samples[0::2] if values]
    spreads = [values[0] for values in samples[1::2] if values]
    if laws and spreads:
        mismatch = [f"Over the {len(laws)} mismatch samples at ``typical`` the output lies from",
                    f"{min(laws):+.2f} % to {max(laws):+.2f} % of the law, and the four outputs spread by",
                    f"at most {max(spreads):.2f} % (stretch row ``bias_spread``, at most 2 %)."]
    else:
        mismatch = ["The mismatch samples of the ``biasout`` bench were not found in this run."]
    report = json.loads((RUN / "report.json").read_text())
    area = report.get("figures", {}).get("bias.area_um2")
    lines = [
        ".. Generated by doc/figures.py from the sign-off run named below; do not edit.",
        "",
        f"Figures of ``signoff run signoff/integrator.toml`` at commit ``{commit}``, {stamp},",
        "on the extracted ``bias``. The ``biasout`` bench gives the first output's current (uA),",
        "the T/R law at the same corner (uA), their difference (stretch row ``bias_law``,",
        "-2 % to +2 %) and the spread of the four outputs (%).",
        "",
        rst_table(["Corner", "Output", "Law", "Law error (%)", "Spread (%)"], law_rows),
        "",
        *mismatch,
        "",
        "The ``supply`` bench gives the current (uA) of one integrator with a quarter of the",
        "bias block after each VDD ramp, after the power-down pulse, and while ``pd`` holds",
        "the reference off (row ``supply_current``, 40 uA to 150 uA), with the whole block's",
        "current (uA) after the 1 ns ramp.",
        "",
        rst_table(["Corner", "1 ns ramp", "Restart", "Held", "1 us ramp", "Restart", "Held", "Bias block"],
                  supply_rows),
        "",
        f"The layout area is {area:.0f} um2." if area else "The layout area was not reported.",
        "",
    ]
    return "\n".join(lines)


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    values_file = RUN / "spec" / "values.csv"
    if not values_file.is_file():
        print(f"figures: no sign-off run in {RUN}", file=sys.stderr)
        return 1
    stamp = datetime.fromtimestamp(values_file.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    (ROOT / "doc" / "ota_figures.rst").write_text(figures_rst(commit, stamp))
    picture(ROOT / "build" / "gds" / "ota.gds", ROOT / "doc" / "ota_layout.png")
    (ROOT / "doc" / "trimcap_figures.rst").write_text(trimcap_rst(commit, stamp))
    picture(ROOT / "build" / "gds" / "trimcap.gds", ROOT / "doc" / "trimcap_layout.png", aspect=0.9)
    (ROOT / "doc" / "integrator_figures.rst").write_text(integrator_rst(commit, stamp))
    (ROOT / "doc" / "bias_figures.rst").write_text(bias_rst(commit, stamp))
    picture(ROOT / "build" / "gds" / "bias.gds", ROOT / "doc" / "bias_layout.png", width=1000, aspect=1.0)
    picture(ROOT / "build" / "gds" / "integrator.gds", ROOT / "doc" / "integrator_layout.png", width=1000,
            aspect=1.55)
    return 0


if __name__ == "__main__":
    sys.exit(main())
