#!/usr/bin/env python3
"""Markdown table of the figures that `make crossings` collected, one column per corner."""

import re
import sys
from pathlib import Path

ROWS = (
    ("conversion", "gain_db", "Conversion gain (dB)", "{:.2f}"),
    ("if_response", "droop_db", "IF droop, 10 to 150 MHz (dB)", "{:.2f}"),
    ("s11", "s11_db", "S11, worst in band (dB)", "{:.1f}"),
    ("quiescent", "lo_leak_dbv", "LO leakage (dBV rms)", "{:.1f}"),
    ("quiescent", "idd_ma", "Supply current (mA)", "{:.2f}"),
    ("startup", "idd_ma", "Supply current after the 10 us ramp (mA)", "{:.2f}"),
    ("quiescent", "x_dc_v", "X (V)", "{:.3f}"),
    ("quiescent", "if_dc_v", "IF DC (V)", "{:.3f}"),
    ("quiescent", "i_gm_ma", "I_gm (mA)", "{:.2f}"),
    ("quiescent", "i_bleed_ma", "I_bleed (mA)", "{:.2f}"),
    ("quiescent", "i_switch_ma", "I_sw (mA)", "{:.2f}"),
    ("model", "iip3_dbm", "Two-tone IIP3, model (dBm)", "{:.2f}"),
    ("two_tone", "iip3_30_dbm", "Two-tone IIP3, transistors, -30 dBm a tone (dBm)", "{:.2f}"),
    ("two_tone", "iip3_35_dbm", "Two-tone IIP3, transistors, -35 dBm a tone (dBm)", "{:.2f}"),
    ("model", "gain_error_db", "Model against transistors, gain (dB)", "{:.2f}"),
    ("model", "model_lo_leak_dbv", "LO leakage, model (dBV rms)", "{:.1f}"),
    ("model", "p1db_dbm", "Input 1 dB compression (dBm)", "{:.2f}"),
    ("noise", "nf_dsb_db", "DSB noise figure, estimate (dB)", "{:.2f}"),
    ("lo_drive", "lo_loss_db", "Gain lost for 3 dB less LO (dB)", "{:.2f}"),
    ("iq_conversion", "gain_i_db", "I channel gain (dB)", "{:.2f}"),
    ("iq_conversion", "gain_q_db", "Q channel gain (dB)", "{:.2f}"),
    ("iq_conversion", "gain_balance_db", "Gain of I over Q, magnitude (dB)", "{:.3f}"),
    ("iq_conversion", "phase_signed_deg", "Phase error, signed (degree)", "{:.3f}"),
    ("iq_conversion", "lo_leak_dbv", "LO leakage, nominal (dBV rms)", "{:.1f}"),
    ("iq_if_response", "droop_db", "IF droop of the worse channel, 10 to 150 MHz (dB)", "{:.2f}"),
    ("iq_s11", "s11_db", "Differential S11, worst in band (dB)", "{:.1f}"),
    ("iq_quiescent", "idd_ma", "Supply current (mA)", "{:.2f}"),
    ("iq_startup", "idd_ma", "Supply current after the 10 us ramp (mA)", "{:.2f}"),
    ("iq_quiescent", "x_dc_v", "X (V)", "{:.3f}"),
    ("iq_quiescent", "out_dc_v", "Quad drains (V)", "{:.3f}"),
    ("iq_quiescent", "if_dc_v", "IF DC (V)", "{:.3f}"),
    ("iq_quiescent", "i_gm_p_ma", "I_gm a side (mA)", "{:.2f}"),
    ("iq_quiescent", "i_bleed_ip_ma", "I_bleed a node (mA)", "{:.3f}"),
    ("iq_quiescent", "i_sw_ip_ma", "I_sw at x_ip (mA)", "{:.3f}"),
    ("iq_quiescent", "i_sw_in_ma", "I_sw at x_in (mA)", "{:.3f}"),
    ("iq_quiescent", "i_sw_qp_ma", "I_sw at x_qp (mA)", "{:.3f}"),
    ("iq_quiescent", "i_sw_qn_ma", "I_sw at x_qn (mA)", "{:.3f}"),
)

# Differences of two figures, printed where both benches ran
DIFFERENCES = (
    (("model", "iip3_dbm"), ("two_tone", "iip3_30_dbm"), "Model above transistors, -30 dBm a tone (dB)", "{:+.2f}"),
    (("model", "iip3_dbm"), ("two_tone", "iip3_35_dbm"), "Model above transistors, -35 dBm a tone (dB)", "{:+.2f}"),
)

LINE = re.compile(r"^(\w+) (\w+): (.*)$")
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
LOGS = ("run.log", "post.log", "command.log")


def collect(bench: str, corner: str, folder: str) -> int:
    """One line of every figure that a bench's run printed. signoff's own summary line lists only
    the first 30 figures, and the model bench prints more."""
    figures = {}
    for name in LOGS:
        path = Path(folder) / name
        if path.exists():
            for line in path.read_text().splitlines():
                match = FIGURE.match(line)
                if match:
                    figures[match.group(1)] = match.group(2)
    if not figures:
        print(f"{folder}: no figures in {', '.join(LOGS)}", file=sys.stderr)
        return 1
    print(f"{bench} {corner}: " + ", ".join(f"{key}={value}" for key, value in figures.items()))
    return 0


def main(path: str) -> int:
    figures: dict[tuple[str, str], dict[str, float]] = {}
    corners: list[str] = []
    for line in open(path):
        match = LINE.match(line.strip())
        if not match:
            continue
        bench, corner, rest = match.groups()
        if "run failed" in rest:
            print(f"{path}: {bench} failed at {corner}", file=sys.stderr)
            return 1
        if corner not in corners:
            corners.append(corner)
        figures[(bench, corner)] = {key: float(value) for key, value in re.findall(r"(\w+)=(\S+?)(?:,|$)", rest)}
    if not corners:
        print(f"{path}: no figures", file=sys.stderr)
        return 1

    print("| Figure | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    missing = False
    ran = {bench for bench, _ in figures}
    for bench, key, label, form in ROWS:
        # rows of a bench that this run did not include are left out
        if bench not in ran:
            continue
        cells = []
        for corner in corners:
            value = figures.get((bench, corner), {}).get(key)
            missing |= value is None
            cells.append("missing" if value is None else form.format(value))
        print(f"| {label} | " + " | ".join(cells) + " |")
    for (bench, key), (other, other_key), label, form in DIFFERENCES:
        if bench not in ran or other not in ran:
            continue
        cells = []
        for corner in corners:
            value = figures.get((bench, corner), {}).get(key)
            subtracted = figures.get((other, corner), {}).get(other_key)
            missing |= value is None or subtracted is None
            cells.append("missing" if value is None or subtracted is None else form.format(value - subtracted))
        print(f"| {label} | " + " | ".join(cells) + " |")
    return 1 if missing else 0


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "--collect":
        sys.exit(collect(*sys.argv[2:]))
    if len(sys.argv) != 2:
        print("usage: table.py FIGURES, or table.py --collect BENCH CORNER RUN_FOLDER", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
