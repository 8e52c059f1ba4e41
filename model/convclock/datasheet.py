"""doc/datasheet.md from the last signoff reports in build/signoff/ and the design sources."""

import argparse
import csv
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "make datasheet"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"^(met|missed|not measured)(?: on the [a-z ]+)?( \(stretch\))?$")
RUN_KEYS = ("commit", "revision", "time", "started", "finished")
PRINTED = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


class DatasheetError(Exception):
    pass


# ---- specification rows: short label, and the kind and run that give the figure ----

MODEL = "model"
SCHEMATIC = "schematic"
EXTRACTED = "extracted layout"
ON_BLOCKS = "model on the blocks bench"
SETTLING = "schematic, loop bench settling run (VCO and divider fitted)"
TEN = "schematic with the extracted prescaler, loop bench ten cycles"
BOUNDING = "schematic, blocks bench, extracted prescaler at the bounding bands"
FLOW = "routed layout, flow"

SPEC_ROWS = {
    "vco_range": ("VCO range margin, 1.95 to 2.05 GHz, -40 and 125 C", BOUNDING),
    "band_overlap": ("Overlap of adjacent bands, -40 and 125 C", BOUNDING),
    "jitter": ("Integrated jitter, 10 kHz to 50 MHz, worst word, estimate",
               "model on the blocks bench's device noise"),
    "ref_spur": ("Reference spur", "model on the blocks bench's ripple and Kvco"),
    "phase_margin": ("Phase margin, worst band and tuning point", ON_BLOCKS),
    "loop_bandwidth": ("Loop bandwidth at word 20.0", ON_BLOCKS),
    "drift_phase_error": ("Divider phase error, -40 to 125 C at 5 C/ms", ON_BLOCKS),
    "drift_cycle_slips": ("Cycle slips, same ramp", ON_BLOCKS),
    "cold_start": ("Cold start to lock detect, worst word",
                   "model on the blocks bench and the RTL's cycle counts"),
    "one_sided": ("One-sided margin over words", ON_BLOCKS),
    "one_sided_mismatch": ("One-sided margin, 20 mismatch samples", "schematic, pump bench"),
    "lock_tt": ("Lock at tt", SETTLING),
    "lock": ("Lock at every corner", SETTLING),
    "transistor_count": ("Every cycle holds the modulus that the modulator set", TEN),
    "transistor_sign": ("Phase error corrected with the right sign", TEN),
    "power": ("Power from both supplies in lock", TEN),
    "model_settling": ("Model against transistors, settling time",
                       "model against the loop bench's settling run"),
    "model_peak": ("Model against transistors, peak phase error",
                   "model against the loop bench's settling run"),
    "logic_failures": ("Logic bench, failed cases, one run", "RTL, logic bench"),
    "logic_cases": ("Logic bench, cases run, one run", "RTL, logic bench"),
    "logic_reset": ("Unknown outputs after reset, one run", "RTL, Icarus reset test"),
    "flow_setup_slack": ("Routed logic, worst setup slack over the slow and fast corners", FLOW),
    "flow_hold_slack": ("Routed logic, worst hold slack over the slow and fast corners", FLOW),
    "flow_route": ("Routed logic, route and antenna violations", FLOW),
    "flow_drc": ("Routed logic, DRC violations", FLOW),
    "flow_drv": ("Routed logic, slew, capacitance and fanout violations", FLOW),
    "frac_spur": ("Fractional spur, worst word, floor bound",
                  "model on the blocks bench's pump charge curve"),
    "jitter_stretch": ("Integrated jitter, stretch limit", "model on the blocks bench's device noise"),
    "prescaler_fmax": ("Prescaler fmax on a 2.0 to 3.5 GHz grid, every modulus at the least tank "
                       "swing", "extracted layout, prescaler divide bench"),
    "prescaler_area": ("Prescaler area", "extracted layout, prescaler report"),
    "divider_sweep": ("Divider counts every modulus 16 to 24, input stepped 1.95 to 2.10 GHz, -40 and "
                      "125 C", "schematic with the extracted prescaler, divider bench"),
}

# ---- pins: direction, domain, what drives or reads them ----

ANALOG_PINS = {
    "vdd": ("supply", "3.3 V", "bipolar, pump, divider and buffer supply"),
    "vdd_lv": ("supply", "1.2 V", "PFD, the level shifters' low side, comparator and counter outputs"),
    "vss": ("ground", "", "common ground"),
    "ref": ("in", "1.2 V", "100 MHz reference, 50 % duty cycle. The lock window's upper edge moves with its high time one for one."),
    "en": ("in", "1.2 V", "bias enable, from bias_en"),
    "gate": ("in", "1.2 V", "pump gated while high, so it takes pump_en inverted"),
    "preset": ("in", "1.2 V", "preset switch holds vtune at vmid while high, from preset"),
    "slow": ("in", "1.2 V", "bank slew on, from slow (low during the search moves every unit at once)"),
    "b0": ("in", "1.2 V", "band code bit 0 (band[0]), band 0 the fastest"),
    "b1": ("in", "1.2 V", "band code bit 1 (band[1])"),
    "b2": ("in", "1.2 V", "band code bit 2 (band[2])"),
    "b3": ("in", "1.2 V", "band code bit 3 (band[3])"),
    "p0": ("in", "1.2 V", "divider modulus bit 0 (p[0]), N = 16 + p"),
    "p1": ("in", "1.2 V", "divider modulus bit 1 (p[1])"),
    "p2": ("in", "1.2 V", "divider modulus bit 2 (p[2])"),
    "p3": ("in", "1.2 V", "divider modulus bit 3 (p[3])"),
    "clear": ("in", "1.2 V", "holds the search counter at 00, from count_clear"),
    "div": ("out", "1.2 V", "divider output, 81 to 128 MHz, to clk_div"),
    "vtune": ("analog", "3.3 V", "tuning voltage at the filter's output, window 0.8 to 2.4 V"),
    "lo": ("out", "1.2 V", "vtune below vlo, to lo"),
    "hi": ("out", "1.2 V", "vtune above vhi, to hi"),
    "q0": ("out", "1.2 V", "search counter bit 0 (VCO/4 edges), to q0"),
    "q1": ("out", "1.2 V", "search counter bit 1, to q1"),
    "outp": ("out", "3.3 V CML", "ADC clock, 1.95 to 2.05 GHz, positive"),
    "outn": ("out", "3.3 V CML", "ADC clock, negative"),
    "lockwin": ("out", "1.2 V", "high while the up-minus-down width lies outside the lock window, to lockwin"),
}

LOGIC_PINS = {
    "clk_ref": ("", "100 MHz reference"),
    "clk_div": ("", "divider output div, 81 to 128 MHz"),
    "rst_n": ("async", "reset, active low"),
    "reg_write": ("clk_ref", "register write strobe"),
    "reg_address": ("clk_ref", "register address"),
    "reg_write_data": ("clk_ref", "write data"),
    "reg_read_data": ("clk_ref", "read data of the addressed register, one cycle later"),
    "lo": ("async", "window comparator, vtune below vlo"),
    "hi": ("async", "window comparator, vtune above vhi"),
    "lockwin": ("async", "lockwin cell, up-minus-down width outside its window"),
    "q0": ("async", "search counter bit 0"),
    "q1": ("async", "search counter bit 1, also clocks the count extension"),
    "bias_en": ("clk_ref", "bias enable, to en"),
    "pump_en": ("clk_ref", "pump on, to gate inverted"),
    "preset": ("clk_ref", "preset switch, to preset"),
    "count_clear": ("clk_ref", "clears the search counter, to clear"),
    "band": ("clk_ref", "bank code, to b3 to b0"),
    "slow": ("clk_ref", "bank slew, to slow, low during the search"),
    "p": ("clk_div", "divider modulus, to p3 to p0"),
    "locked": ("clk_ref", "lock detected"),
    "loss": ("clk_ref", "sticky loss of lock"),
    "range_error": ("clk_ref", "no band reaches the target"),
}

# ---- registers: checked against regs.sv's addresses, reset values and word range ----

# least and greatest integer part of a word that the register block takes
WORD_INTEGERS = (19, 27)

REGISTERS = [
    # address name, address, bits, field, access, reset, description
    ("CONTROL", 0, "0", "enable", "RW", "1", "runs the sequencer, low holds it idle with the bias off"),
    ("CONTROL", 0, "1", "override_en", "RW", "0", "skips the search and closes the loop in override_band"),
    ("CONTROL", 0, "7:4", "override_band", "RW", "8", "band taken with override_en set"),
    ("CONTROL", 0, "8", "restart", "W", "0", "searches again, acts once and reads 0"),
    ("CONTROL", 0, "9", "clear_loss", "W", "0", "clears loss, acts once and reads 0"),
    ("CONTROL", 0, "10", "clear_refused", "W", "0", "clears word_refused, acts once and reads 0"),
    ("WORD", 1, "24:0", "word", "RW", "20.0", "bits 24:20 integer and 19:0 fraction. Words from "
     f"{WORD_INTEGERS[0]}.0 up to {WORD_INTEGERS[1] + 1}.0 less one LSB are taken. Any other word "
     "would let the modulator's -3 to +4 take the modulus out of 16 to 31, so its write is "
     "refused, the word keeps its value and word_refused is set. A write taken 0.05 or more from "
     "the word of the last search restarts the search"),
    ("BANK_WAIT", 2, "15:0", "bank_wait", "RW", "16384", "reference cycles the tracker waits after a "
     "step, on top of its own settling count"),
    ("STATUS", 3, "0", "lo", "R", "", "comparator lo, synchronised"),
    ("STATUS", 3, "1", "hi", "R", "", "comparator hi, synchronised"),
    ("STATUS", 3, "2", "locked", "R", "", "lock detected"),
    ("STATUS", 3, "3", "loss", "R", "", "sticky loss of lock"),
    ("STATUS", 3, "4", "range_error", "R", "", "no band reaches the target"),
    ("STATUS", 3, "7:5", "state", "R", "", "sequencer state (table below)"),
    ("STATUS", 3, "15:8", "last_count", "R", "", "bits 9:2 of the last search count"),
    ("STATUS", 3, "16", "word_refused", "R", "", "a word write was refused, set until clear_refused"),
]
REGISTER_RESETS = {"enable": "1'b1", "override_en": "1'b0", "override_band": "4'd8",
                   "word": "WORD_RESET", "bank_wait": "16'd16384", "word_refused": "1'b0"}

STATES = {
    "IDLE": "after reset or with enable low, bias off, pump gated, preset on",
    "BIAS": "bias on, waits {BIAS_CYCLES} reference cycles",
    "SETTLE": "trial band settles for {SETTLE_CYCLES} cycles, pump gated, vtune at vmid, N = 20",
    "COUNT": "search counter counts VCO/4 edges for {COUNT_CYCLES} cycles",
    "SAMPLE": "count sampled through two flops",
    "DECIDE": "count compared with 32 times the word, next trial bit or the nearer band",
    "CLOSE": "holds the band {SETTLE_CYCLES} cycles with slow low, then closes the loop and waits "
             "{LOCK_CYCLES} cycles",
    "RUN": "loop closed, tracker active",
}

# ---- plots, with the command and run that drew them ----

PLOTS = [
    ("doc/tuning_tt.png", "Tuning curves at tt", "make tuning CORNER=tt",
     "schematic, read back from the blocks bench's tt runs of the signoff run before the CI run "
     "at ef28de1, so before the thermometer bank"),
    ("doc/lock_tt.png", "Lock transient at tt", "python3 -m convclock.loopbench",
     "schematic with the fitted VCO and divider and the model beside it, from the tt loop run of "
     "the CI run at ef28de1 (make loop CORNER=tt draws the same plot from a run of its own)"),
    ("doc/noise_tt.png", "Phase noise by source at tt", "make noise CORNER=tt",
     "model on schematic noise, drawn outside CI at commit 258944a"),
    ("doc/coldstart_tt.png", "Cold start at tt",
     "make drift CORNER=tt FITTED=build/signoff/convclock/spec/blocks/tt/runs/fitted.json",
     "model, from the tt blocks run's fitted.json of the CI run at aac7d57"),
    ("doc/drift_tt.png", "Drift ramps from the comparators' levels at tt",
     "make drift CORNER=tt FITTED=build/signoff/convclock/spec/blocks/tt/runs/fitted.json",
     "model, from the tt blocks run's fitted.json of the CI run at aac7d57"),
    ("doc/bank_step_tt.png", "Bank step at tt", "make bank-step CORNER=tt",
     "schematic, drawn outside CI at commit deb8bfa, on the bank driver of the CI run at aac7d57"),
    ("doc/layout_prescaler.png", "Prescaler layout", "make layout-plot",
     "the drawn prescaler's GDS, drawn outside CI at commit 3be838e"),
]


@dataclass
class Row:
    name: str
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    status: str
    stretch: bool
    values: dict = field(default_factory=dict)


@dataclass
class Report:
    name: str
    folder: Path
    data: dict
    rows: list

    @property
    def verdict(self):
        return self.data["verdict"]


def read_json(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from error


def read_markdown_table(path, header):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if cells[0] != header:
        raise DatasheetError(f"{path}: header {cells[0]} is not {header}")
    if not all(re.fullmatch(r"-+", cell) for cell in cells[1]) or len(cells[1]) != len(header):
        raise DatasheetError(f"{path}: no separator line under the header")
    rows = cells[2:]
    if not rows:
        raise DatasheetError(f"{path}: the table has no rows")
    for line_number, row in enumerate(rows, start=3):
        if len(row) != len(header):
            raise DatasheetError(f"{path}: line {line_number} has {len(row)} cells, not {len(header)}")
    return [dict(zip(header, row)) for row in rows]


def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header} is not {VALUES_HEADER}")
        values = {}
        for line_number, line in enumerate(reader, start=2):
            if len(line) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}: line {line_number} has {len(line)} fields")
            try:
                values.setdefault(line[0], {})[line[1]] = float(line[2])
            except ValueError as error:
                raise DatasheetError(f"{path}: line {line_number}: {error}") from error
    return values


def read_limits(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from error
    if not limits.get("spec") or not limits.get("corner"):
        raise DatasheetError(f"{path}: no [[spec]] or [[corner]] entries")
    return limits


def own_specs(path):
    """The [[spec]] rows of a configuration, which the project adds beside the locked limits."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from error
    return config.get("spec", [])


def load_report(folder, limits):
    """One configuration's report.json, its table of rows and its values by corner."""
    folder = Path(folder)
    data = read_json(folder / "report.json")
    for key in ("name", "verdict", "checks"):
        if key not in data:
            raise DatasheetError(f"{folder / 'report.json'}: no '{key}'")
    if "spec" not in data["checks"] or "items" not in data["checks"]["spec"]:
        raise DatasheetError(f"{folder / 'report.json'}: no spec check with items")

    names = {spec["about"]: spec for spec in limits["spec"]}
    table = read_markdown_table(folder / "spec" / "table.md", TABLE_HEADER)
    values = read_values(folder / "spec" / "values.csv")

    rows = []
    for line in table:
        spec = names.get(line["Row"])
        if spec is None:
            raise DatasheetError(f"{folder}/spec/table.md: row '{line['Row']}' is in no [[spec]] "
                                 "of the limits file")
        match = STATUS.match(line["Status"])
        if match is None:
            raise DatasheetError(f"{folder}/spec/table.md: status '{line['Status']}' of row "
                                 f"{spec['name']} is not understood")
        rows.append(Row(spec["name"], line["Row"], line["Limit"], line["Worst"], line["Unit"],
                        line["Where"], match.group(1), bool(match.group(2)),
                        values.get(spec["name"], {})))

    missing = [spec["name"] for spec in limits["spec"] if spec["name"] not in {row.name for row in rows}]
    if missing:
        raise DatasheetError(f"{folder}/spec/table.md: no row for {', '.join(missing)}")
    return Report(data["name"], folder, data, rows)


def read_pending(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    pending = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: line '{line}' has no reason")
        pending[parts[0]] = parts[1].strip()
    return pending


def first_clause(text):
    return re.split(r"; |\. ", text, maxsplit=1)[0].rstrip(".")


def pending_reason(pending, key, prefix):
    reason = pending.get(key)
    if reason is None:
        return None
    same = re.fullmatch(r"([a-z ]+): as (\w+)", reason)
    if same and f"{prefix}{same.group(2)}" in pending:
        reason = pending[f"{prefix}{same.group(2)}"]
    return first_clause(reason)


# ---- design sources ----

def spice_ports(path, name):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise DatasheetError(f"{path}: no .subckt {name}")


def sv_ports(path, module):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    match = re.search(rf"\bmodule\s+{module}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\);", text, re.S)
    if match is None:
        raise DatasheetError(f"{path}: no module {module}")
    ports = []
    direction = width = None
    for part in match.group(1).split(","):
        part = part.strip()
        declared = re.match(r"(input|output|inout)\s+(?:logic|wire|reg)?\s*(?:signed\s*)?"
                            r"(\[[^\]]+\])?\s*(\w+)$", part)
        if declared:
            direction, width, name = declared.group(1), declared.group(2) or "", declared.group(3)
        elif re.fullmatch(r"\w+", part) and direction:
            name = part
        else:
            raise DatasheetError(f"{path}: port declaration '{part}' of {module} is not understood")
        ports.append((name, direction, width.replace(" ", "")))
    return ports


def described(path, ports, table):
    unknown = [name for name in ports if name not in table]
    gone = [name for name in table if name not in ports]
    if unknown:
        raise DatasheetError(f"{path}: ports without a description: {', '.join(unknown)}")
    if gone:
        raise DatasheetError(f"{path}: described ports that are missing: {', '.join(gone)}")


def analog_pins(path):
    ports = spice_ports(path, "convclock")
    described(path, ports, ANALOG_PINS)
    return ports


def logic_pins(path):
    ports = sv_ports(path, "convclock_logic")
    described(path, [name for name, _, _ in ports], LOGIC_PINS)
    return ports


def bit_width(width):
    bounds = re.fullmatch(r"\[(\d+):(\d+)\]", width)
    if not width:
        return 1
    if bounds is None:
        raise DatasheetError(f"port width {width} is not understood")
    return abs(int(bounds.group(1)) - int(bounds.group(2))) + 1


def sv_parameters(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    return {name: int(value) for name, value in
            re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", path.read_text())}


def check_registers(path):
    """The hand-written map must agree with regs.sv's addresses and reset values."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    text = path.read_text()
    addresses = {name: int(value) for name, value in
                 re.findall(r"localparam\s+logic\s+\[1:0\]\s+(\w+)\s*=\s*2'd(\d+);", text)}
    for address_name, address, *_ in REGISTERS:
        if addresses.get(address_name) != address:
            raise DatasheetError(f"{path}: {address_name} is not at address {address}")
    reset = re.search(r"if\s*\(!rst_n\)\s*begin(.*?)end", text, re.S)
    if reset is None:
        raise DatasheetError(f"{path}: no reset branch")
    resets = dict(re.findall(r"(\w+)\s*<=\s*([^;]+);", reset.group(1)))
    for name, value in REGISTER_RESETS.items():
        if resets.get(name, "").strip() != value:
            raise DatasheetError(f"{path}: {name} resets to {resets.get(name)}, not {value}")
    if "{5'd20, 20'd0}" not in text:
        raise DatasheetError(f"{path}: the word no longer resets to 20.0")
    bounds = dict(re.findall(r"localparam\s+logic\s+\[4:0\]\s+(WORD_INT_LOW|WORD_INT_HIGH)\s*=\s*5'd(\d+);", text))
    if (bounds.get("WORD_INT_LOW"), bounds.get("WORD_INT_HIGH")) != tuple(map(str, WORD_INTEGERS)):
        raise DatasheetError(f"{path}: words with integer parts {bounds} are taken, not "
                             f"{WORD_INTEGERS[0]} to {WORD_INTEGERS[1]}")


def check_states(path):
    text = path.read_text() if path.is_file() else ""
    found = re.findall(r"(\w+)\s*=\s*3'd(\d)", text)
    if [name for name, _ in found] != list(STATES):
        raise DatasheetError(f"{path}: sequencer states {found} are not {list(STATES)}")
    return {name: int(code) for name, code in found}


def block_diagram(readme):
    if not readme.is_file():
        raise DatasheetError(f"{readme}: missing")
    match = re.search(r"^## Block diagram\s*\n+```\n(.*?)\n```", readme.read_text(), re.S | re.M)
    if match is None:
        raise DatasheetError(f"{readme}: no code block under '## Block diagram'")
    return match.group(1)


# ---- bench figures ----

def bench_figures(reports, bench, corners):
    figures = {}
    for corner in corners:
        figures[corner] = read_json(reports / "convclock" / "spec" / bench / corner / "runs" /
                                    "figures.json")
    return figures


def printed_figures(path):
    """The 'name = value' lines that a command bench prints at its end."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = PRINTED.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise DatasheetError(f"{path}: no figures printed")
    return figures


def number(value, digits=4):
    if value is None:
        return ""
    if abs(value) >= 10 ** digits:
        return f"{value:,.0f}"
    text = f"{value:.{digits}g}"
    if "e" in text:
        text = f"{value:.{digits}f}".rstrip("0").rstrip(".")
    return text


class Figures:
    """Per-corner lookups that fail by name when a bench did not write a figure."""

    def __init__(self, name, by_corner):
        self.name = name
        self.by_corner = by_corner

    def get(self, corner, key):
        figures = self.by_corner[corner]
        if key not in figures:
            raise DatasheetError(f"{self.name} at {corner}: no figure {key}")
        return figures[key]

    def one(self, key, scale=1.0, digits=4):
        return [number(self.get(corner, key) * scale, digits) for corner in self.by_corner]

    def span(self, low, high, digits=3):
        return [f"{number(self.get(c, low), digits)} to {number(self.get(c, high), digits)}"
                for c in self.by_corner]

    def pair(self, first, second, digits=4):
        return [f"{number(self.get(c, first), digits)} / {number(self.get(c, second), digits)}"
                for c in self.by_corner]

    def least(self, keys, digits=4):
        return [number(min(self.get(c, key) for key in keys), digits) for c in self.by_corner]

    def most(self, keys, digits=4):
        return [number(max(self.get(c, key) for key in keys), digits) for c in self.by_corner]


def block_tables(blocks, loop, divide, sweep):
    from_blocks = f"{SCHEMATIC}, blocks bench"
    loaded = f"{SCHEMATIC}, blocks bench, extracted prescaler on the tank"
    divider = f"{SCHEMATIC} with the extracted prescaler, blocks bench"
    on_blocks = ON_BLOCKS
    settle, ten = SETTLING, TEN
    steps = ["bank_in_m40_step_mhz", "bank_in_125_step_mhz", "bank_out_m40_step_mhz",
             "bank_out_125_step_mhz"]
    rises = ["bank_in_m40_rise_10_90_us", "bank_in_125_rise_10_90_us", "bank_out_m40_rise_10_90_us",
             "bank_out_125_rise_10_90_us"]
    return [
        ("Oscillator", [
            ("Kvco over the tuning window, all bands (MHz/V)",
             blocks.span("kvco_window_min_mhz_per_v", "kvco_window_max_mhz_per_v"), from_blocks),
            ("Kvco at word 20.0 (MHz/V)", blocks.one("kvco_word_mhz_per_v", digits=3), from_blocks),
            ("Phase noise at 1 MHz, estimate (dBc/Hz)", blocks.one("vco_pn_1mhz_dbc"),
             f"{from_blocks}, impulse sensitivity"),
            ("VCO core current (mA)", blocks.one("vco_current_ma", digits=3), from_blocks),
            ("Output buffer current (mA)", blocks.one("buf_current_ma", digits=3), from_blocks),
            ("Pair's peak Vce (V)", blocks.one("vce_peak_max_v", digits=3), loaded),
            ("Least tank swing, a side (V)", blocks.one("loaded_tank_swing_min_v", digits=3), loaded),
            ("VCO input capacitance at vtune, most (fF)", blocks.one("vtune_cap_max_ff"), from_blocks),
        ]),
        ("Detector, pump and filter", [
            ("Pump up / down current (uA)", blocks.pair("icp_up_ua", "icp_dn_ua", 3), from_blocks),
            ("Bleed current (uA)", blocks.one("ibleed_ua", digits=3), from_blocks),
            ("Static phase offset, T Ibleed / Icp (ns)", blocks.one("offset_ns", digits=3), from_blocks),
            ("Icp R1 (V)", blocks.one("icp_r1_v", digits=3), from_blocks),
            ("PFD reset width (ps)", blocks.one("reset_ps"), from_blocks),
            ("Lock window, up minus down width, at 50 % reference duty (ns)", blocks.span("window_lo_ns", "window_hi_ns"),
             from_blocks),
            ("Pump charge off a line over the lock range (ps)",
             blocks.one("pump_charge_line_dev_lock_ps", digits=2), from_blocks),
            ("Comparator trip, lo / hi (V)", blocks.pair("wincmp_lo_set_v", "wincmp_hi_set_v", 3),
             from_blocks),
            ("Comparator hysteresis, lo / hi (mV)",
             blocks.pair("wincmp_lo_hysteresis_mv", "wincmp_hi_hysteresis_mv", 3), from_blocks),
            ("Bias settling after enable (us)", blocks.one("bias_settle_us", digits=3), from_blocks),
            ("Comparator current (uA)", blocks.one("wincmp_current_ua", digits=3), from_blocks),
            ("Search counter current (uA)", blocks.one("searchcnt_current_ua", digits=3), from_blocks),
            ("Lock window cell power (uW)", blocks.one("lockwin_power_uw", digits=3), from_blocks),
        ]),
        ("Divider", [
            ("Divider count check at the VCO's top, band 0 at 2.4 V (GHz)",
             blocks.one("divider_fin_ghz", digits=3), divider),
            ("Counts every modulus 16 to 24 at the VCO's top, -40, 125 C and the corner (flag)",
             blocks.one("divider_count_ok"), divider),
            ("Counts every modulus 16 to 24 at 1.95 to 2.10 GHz in 10 MHz steps, -40 and 125 C "
             "(periods missed)", sweep.one("sweep_miss_periods"),
             f"{SCHEMATIC} with the extracted prescaler, divider bench"),
            ("Divider delay (ps)", blocks.one("divider_delay_ps"), divider),
            ("Power, bias inputs included (mW)", blocks.one("divider_power_mw", digits=3), divider),
            ("fmax at cml2cmos's CMOS output, 2.0 to 3.5 GHz grid (GHz)",
             divide.one("cmos_fmax_ghz", digits=3), f"{EXTRACTED}, prescaler divide bench"),
            ("Prescaler drive, least tank swing a side (V)", divide.one("drive_amp_v", digits=3),
             "schematic with the extracted prescaler, prescaler divide bench's tuning runs"),
            ("Prescaler current (mA)", divide.one("prescaler_current_ma", digits=3),
             f"{EXTRACTED}, prescaler divide bench"),
        ]),
        ("Loop", [
            ("Loop bandwidth at word 20.0 (MHz)", blocks.one("loop_bw_mhz", digits=3), on_blocks),
            ("Crossover (MHz)", blocks.one("crossover_mhz", digits=3), on_blocks),
            ("Phase margin, worst band (deg)", blocks.one("phase_margin_deg", digits=3), on_blocks),
            ("Reference spur (dBc)", blocks.one("ref_spur_dbc", digits=3), on_blocks),
            ("Fractional spur, floor bound (dBc)", blocks.one("frac_spur_dbc", digits=3), on_blocks),
            ("Cold start to lock detect (us)", blocks.one("lock_time_us"), on_blocks),
            ("of which the band search (us)", blocks.one("lock_search_us"), on_blocks),
            ("Divider phase error over the ramp (ns)", blocks.one("drift_phase_error_ns", digits=3),
             on_blocks),
            ("Bank steps of the ramps from the hi / lo levels", blocks.pair("drift_hi_steps", "drift_lo_steps"),
             on_blocks),
            ("One-sided margin over 41 words (ps)", blocks.one("one_sided_margin_ps"), on_blocks),
            ("Cold start node range (V)", blocks.span("lock_node_min_v", "lock_node_max_v"), on_blocks),
        ]),
        ("Jitter by source, 10 kHz to 50 MHz, worst word (estimate)", [
            ("Total (fs)", blocks.one("jitter_fs"), on_blocks),
            ("Modulator (fs)", blocks.one("jitter_mash_fs"), on_blocks),
            ("VCO (fs)", blocks.one("jitter_vco_fs"), on_blocks),
            ("Pump (fs)", blocks.one("jitter_pump_fs"), on_blocks),
            ("Bleed (fs)", blocks.one("jitter_bleed_fs"), on_blocks),
            ("Bias (fs)", blocks.one("jitter_bias_fs"), on_blocks),
            ("Filter (fs)", blocks.one("jitter_filter_fs", digits=3), on_blocks),
            ("Detector edges (fs)", blocks.one("jitter_edges_fs", digits=3), on_blocks),
        ]),
        ("Bank step (one unit, -40 and 125 C, both directions)", [
            ("Step size at vtune 1.6 V (MHz)", [a if a == b else f"{a} to {b}" for a, b in
                                                zip(least_abs(blocks, steps), most_abs(blocks, steps))],
             from_blocks),
            ("Code change to 10 % of the step, longest (us)", blocks.one("bank_start_10_max_us", digits=3),
             from_blocks),
            ("10 to 90 % time, least (us)", blocks.least(rises, digits=3), from_blocks),
            ("Full swing, longest (us)", blocks.one("bank_full_swing_max_us"), from_blocks),
        ]),
        ("Closed loop on transistors", [
            ("Locked (flag)", loop.one("locked"), settle),
            ("Phase error in lock, div after ref (ns)", loop.one("phase_error_ns", digits=3), settle),
            ("Up / down pulse in lock (ns)", loop.pair("up_width_ns", "dn_width_ns", 3), settle),
            ("Settling time after a 2.5 ns step (us)", loop.one("settle_time_us", digits=3), settle),
            ("Model settling time (us)", loop.one("model_settle_time_us", digits=3),
             f"{MODEL} driven by the settling run's moduli"),
            ("Divider beyond its offset after each step (ns)",
             loop.pair("ten_step0_deviation_ns", "ten_step1_deviation_ns", 3), ten),
            ("Power from both supplies (mW)", loop.one("power_mw", digits=3), ten),
        ]),
    ]


def least_abs(figures, keys):
    return [number(min(abs(figures.get(c, key)) for key in keys), 3) for c in figures.by_corner]


def most_abs(figures, keys):
    return [number(max(abs(figures.get(c, key)) for key in keys), 3) for c in figures.by_corner]


# ---- document ----

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def spec_rows(report, corners, pending):
    rows = []
    for row in report.rows:
        if row.name not in SPEC_ROWS:
            raise DatasheetError(f"row {row.name} of {report.name} has no datasheet label")
        label, source = SPEC_ROWS[row.name]
        cells = []
        for corner in corners:
            if corner in row.values:
                cells.append(number(row.values[corner]))
            elif any(where.startswith(corner + " ") for where in row.values):
                samples = sum(where.startswith(corner + " ") for where in row.values)
                cells.append(f"{row.worst} (least of {samples})")
            else:
                cells.append("")
        if row.values and not any(cells):
            cells[0] = row.worst
        if row.status == "met":
            status = "met"
        else:
            reason = pending_reason(pending, f"{report.name}:spec:{row.name}", f"{report.name}:spec:")
            if reason is None and not row.stretch:
                raise DatasheetError(f"row {row.name} is {row.status} and signoff/pending gives no "
                                     "reason")
            if reason and reason.startswith("unmet: "):
                reason = reason[len("unmet: "):]
            status = "**unmet**" + (f" ({reason})" if reason else "")
        if row.stretch:
            status += ", stretch"
        unit = f" ({row.unit})" if row.unit else ""
        rows.append([label + unit, row.limit] + cells + [status, source])
    return rows


def run_commit(root):
    try:
        result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git rev-parse in {root} failed ({error})") from error
    return result.stdout.strip()


def input_match(report, root):
    inputs = report.data.get("inputs") or {}
    same, changed, absent = 0, [], []
    for name, digest in sorted(inputs.items()):
        path = root / name
        if not path.is_file():
            absent.append(name)
        elif hashlib.sha256(path.read_bytes()).hexdigest() == digest:
            same += 1
        else:
            changed.append(name)
    return len(inputs), same, changed, absent


def cpu_seconds(reports, corners):
    seconds = {}
    for bench in ("blocks", "loop"):
        seconds[bench] = [printed_figures(reports / "convclock" / "spec" / bench / corner /
                                          "command.log").get(f"{bench}_cpu_s") for corner in corners]
        if None in seconds[bench]:
            raise DatasheetError(f"a {bench} command.log prints no {bench}_cpu_s")
    return seconds


@dataclass
class Sources:
    root: Path
    reports: Path
    corners: list
    limits: dict
    main: Report
    prescaler: Report
    pending: dict
    analog: list
    logic: list
    codes: dict
    parameters: dict
    blocks: Figures
    loop: Figures
    divide: Figures
    divider: Figures
    logic_bench: dict
    cpu: dict
    logic_cpu: float
    commit: str


def collect(root, reports):
    """Everything the datasheet reads, each piece checked before anything is written."""
    root, reports = Path(root), Path(reports)
    limits = read_limits(root / "signoff" / "convclock.limits.toml")
    prescaler_limits = read_limits(root / "signoff" / "prescaler.limits.toml")
    corners = [corner["name"] for corner in limits["corner"]]
    main = load_report(reports / "convclock",
                       {**limits, "spec": limits["spec"] + own_specs(root / "signoff" / "convclock.toml")})
    prescaler = load_report(reports / "prescaler", prescaler_limits)
    pending = read_pending(root / "signoff" / "pending")

    analog = analog_pins(root / "cells" / "convclock.spice")
    logic = logic_pins(root / "rtl" / "convclock_logic.sv")
    check_registers(root / "rtl" / "regs.sv")
    codes = check_states(root / "rtl" / "seq.sv")
    parameters = {**sv_parameters(root / "rtl" / "seq.sv"),
                  **{f"LOCKDET_{k}": v for k, v in sv_parameters(root / "rtl" / "lockdet.sv").items()},
                  **{f"TRACKER_{k}": v for k, v in sv_parameters(root / "rtl" / "tracker.sv").items()}}
    for needed in ("BIAS_CYCLES", "SETTLE_CYCLES", "COUNT_CYCLES", "LOCK_CYCLES",
                   "LOCKDET_GOOD_CYCLES", "LOCKDET_BAD_CYCLES", "TRACKER_HOLD_CYCLES",
                   "TRACKER_SETTLE_CYCLES"):
        if needed not in parameters:
            raise DatasheetError(f"rtl/: parameter {needed} not found")

    blocks = Figures("blocks bench", bench_figures(reports, "blocks", corners))
    loop = Figures("loop bench", bench_figures(reports, "loop", corners))
    divider = Figures("divider bench", bench_figures(reports, "divider", corners))
    divide = Figures("prescaler divide bench", {
        corner: printed_figures(reports / "prescaler" / "spec" / "divide" / corner / "command.log")
        for corner in corners})
    logic_bench = read_json(reports / "convclock" / "spec" / "logic" / corners[0] / "logic" /
                            "figures.json")
    for key in ("results", "cases", "failures", "reset_unknown_outputs"):
        if key not in logic_bench:
            raise DatasheetError(f"logic bench figures.json: no '{key}'")
    cpu = cpu_seconds(reports, corners)
    logic_cpu = printed_figures(reports / "convclock" / "spec" / "logic" / corners[0] /
                                "command.log").get("logic_cpu_s")
    if logic_cpu is None:
        raise DatasheetError("the logic bench's command.log prints no logic_cpu_s")
    for path, *_ in PLOTS:
        if not (root / path).is_file():
            raise DatasheetError(f"{path}: missing")

    for key in ("prescaler.area_um2", "prescaler.wiring_fF"):
        if key not in (prescaler.data.get("figures") or {}):
            raise DatasheetError(f"{prescaler.folder / 'report.json'}: no figure {key}")

    return Sources(root, reports, corners, limits, main, prescaler, pending, analog, logic, codes,
                   parameters, blocks, loop, divide, divider, logic_bench, cpu, logic_cpu,
                   run_commit(root))


def build(root, reports, run=None):
    sources = collect(root, reports)
    root, reports, corners = sources.root, sources.reports, sources.corners
    main, prescaler, pending = sources.main, sources.prescaler, sources.pending
    analog, logic, codes, parameters = sources.analog, sources.logic, sources.codes, sources.parameters
    logic_bench, cpu, commit, limits = sources.logic_bench, sources.cpu, sources.commit, sources.limits
    logic_cpu = sources.logic_cpu
    prescaler_figures = prescaler.data["figures"]

    out = []
    write = out.append
    command = COMMAND + (f' RUN_NAME="{run}"' if run else "")
    write(f"<!-- generated by `{command}` (python3 -m convclock.datasheet); edit "
          "model/convclock/datasheet.py, not this file -->")
    write("# convclock datasheet\n")
    provenance = (f"This file is generated by `{COMMAND}` from the signoff reports in "
                  f"{reports.relative_to(root) if reports.is_relative_to(root) else reports}/ "
                  f"(signoff {main.data.get('version', 'of unknown version')}). "
                  f"convclock ended SIGNOFF {main.verdict} and the prescaler SIGNOFF "
                  f"{prescaler.verdict}.")
    recorded = {key: main.data[key] for key in RUN_KEYS if main.data.get(key)}
    if recorded:
        provenance += " The convclock report records " + ", ".join(
            f"{key} {value}" for key, value in recorded.items()) + "."
    if not any(key in recorded for key in ("commit", "revision")):
        missing = "no commit" if recorded else "no commit and no time"
        provenance += (f" The reports record {missing}, so the commit given here, "
                       f"{commit}, is the tree's HEAD when this file was generated, not "
                       "necessarily the commit of the run.")
    if run:
        provenance += f" The run, as RUN_NAME gives it, is {run}."
    total, same, changed, absent = input_match(main, root)
    provenance += f" Of the {total} input files that the convclock report hashes, {same} match this tree."
    if changed:
        provenance += f" These differ from it: {', '.join(changed)}."
    if absent:
        provenance += f" These are not in it: {', '.join(absent)}."
    write(provenance + " Only SIGNOFF PASS is signed off.\n")

    write("convclock is a fractional-N clock synthesizer IP for IHP SG13G2. It makes 1.95 to "
          "2.05 GHz from a 100 MHz reference to clock the 8-bit 2 GS/s ADC of a BiCMOS receiver. "
          "A deliberate, untrimmed bleed current holds the loop at a static phase offset, so the "
          "charge pump works one-sided and up/down mismatch cannot fold the modulator's shaped "
          "quantization noise into the band.\n")
    write("```\n" + block_diagram(root / "README.md") + "\n```\n")
    write("The analog part is the subcircuit convclock (cells/convclock.spice) and the logic is "
          "the module convclock_logic (rtl/convclock_logic.sv). Each analog pin's description "
          "names the logic port that it connects to.\n")

    write("## Pins\n")
    write("Analog macro, `.subckt convclock`:\n")
    write(markdown_table(["pin", "direction", "domain", "description"],
                         [[f"`{name}`", *ANALOG_PINS[name]] for name in analog]) + "\n")
    write("Logic, `module convclock_logic` (1.2 V, sg13g2_stdcell):\n")
    write(markdown_table(["port", "direction", "width", "clock", "description"],
                         [[f"`{name}`", direction, bit_width(width), *LOGIC_PINS[name]]
                          for name, direction, width in logic]) + "\n")

    write("## Registers\n")
    write("Writes and reads go through the register port on clk_ref. Read data appears one cycle "
          "after the address. The logic leaves reset on the second clk_ref edge after rst_n rises, "
          "so a write must come on the third edge or later.\n")
    write(markdown_table(["address", "bits", "name", "access", "reset", "description"],
                         [[address, bits, f"`{name}`", access, reset, text]
                          for _, address, bits, name, access, reset, text in REGISTERS]) + "\n")

    write("## Operating modes and start-up\n")
    cycles = parameters
    write(f"After reset, with enable set, the sequencer turns the bias on and waits "
          f"{cycles['BIAS_CYCLES']} reference cycles. It then searches the band with the pump "
          f"gated, vtune held at vmid by the preset switch and the modulator held at N = 20. Each "
          f"trial band settles for {cycles['SETTLE_CYCLES']} cycles and the search counter counts "
          f"VCO/4 edges for {cycles['COUNT_CYCLES']} cycles against 32 times the word (word 20.0 "
          "gives 640, one count is 3.125 MHz). The search is binary over the four bits and keeps "
          "the nearer of the last band above and the last band below the target. The band is "
          f"then held for {cycles['SETTLE_CYCLES']} cycles with slow low, so the last unit moves "
          "through the bypass, and the loop is closed (pump on, preset off, modulator running, "
          f"slow high). After {cycles['LOCK_CYCLES']} cycles an end band that still sees its "
          "comparator (hi in band 0, lo in band 15) raises range_error.\n")
    write(f"Lock is declared after {cycles['LOCKDET_GOOD_CYCLES']} good reference cycles in a row "
          "(lockwin low and both comparators low) and dropped after "
          f"{cycles['LOCKDET_BAD_CYCLES']} cycles in a row outside the window, which also sets "
          "the sticky loss flag. In RUN the tracker steps the band by one toward the window "
          f"when a comparator has held for {cycles['TRACKER_HOLD_CYCLES']} cycles, then ignores "
          f"both comparators for bank_wait plus {cycles['TRACKER_SETTLE_CYCLES']} cycles while "
          "the unit slews. A word write 0.05 or more away from the word that the last search was "
          "made for searches again, whatever started that search (reset, enable, a restart or an "
          "earlier large write), and a smaller one goes live through a handshake to clk_div. "
          "Because the comparison is with the searched word and not the last write, a walk of "
          "small writes searches again once it has moved 0.05 in all. With override_en set the "
          "search is skipped.\n")
    write(markdown_table(["state code", "state", "what happens"],
                         [[codes[name], name, text.format(**cycles)] for name, text in STATES.items()])
          + "\n")

    write("## Operating conditions\n")
    write(markdown_table(["parameter", "min", "typ", "max", "unit"], [
        ["vdd (bipolar, pump, divider, buffer)", "3.135", "3.3", "3.465", "V"],
        ["vdd_lv (PFD, logic)", "1.14", "1.2", "1.26", "V"],
        ["temperature", "-40", "27", "125", "C"],
        ["reference frequency", "", "100", "", "MHz"],
        ["output frequency", "1950", "", "2050", "MHz"],
        ["word (integer and 20-bit fraction)", "19.5", "", "20.5", ""],
        ["divider modulus N", "16", "", "24", ""],
    ]) + "\n")
    write("Every figure below is given at the three sign-off corners of "
          "signoff/convclock.limits.toml. The coil is a pi model with a Q of 11 and stays outside "
          "every drawn block.\n")
    write(markdown_table(["corner", "process", "vdd (V)", "vdd_lv (V)", "temperature (C)",
                          "passives and bipolars"],
                         [[corner["name"], corner.get("process", ""), corner.get("vdd", ""),
                           corner.get("params", {}).get("vdd_lv", ""), corner.get("temp", ""),
                           corner.get("res", "typical")] for corner in limits["corner"]]) + "\n")

    write("## Electrical characteristics\n")
    write("The rows of the specification, as the signoff reports give them. Unmet rows stand in "
          "signoff/pending and their reason is shortened here to its first clause. Model rows "
          "take their parameters from the same corner's benches in the same run.\n")
    header = ["figure", "limit"] + corners + ["status", "from"]
    write(markdown_table(header, spec_rows(main, corners, pending) +
                         spec_rows(prescaler, corners, pending)) + "\n")
    failed = [f"{name} at {corner}" for corner, cases in logic_bench["results"].items()
              for name, result in cases.items() if not result.get("pass")]
    write(f"The logic bench ran {number(logic_bench['cases'])} cases at "
          f"{', '.join(logic_bench['results'])} with {number(logic_bench['failures'])} failed"
          + (f" (case {', '.join(failed)})" if failed else "") + ", and the reset test left "
          f"{number(logic_bench['reset_unknown_outputs'])} unknown outputs.\n")

    write("## Block figures\n")
    write("These come from the same run's benches (figures.json of each corner's blocks, divider "
          "and loop bench, and the prescaler's divide bench). The jitter is an estimate, because "
          "ngspice's devices are silent in transient. The VCO's share comes from its impulse "
          "sensitivity and the other shares from .noise at their lock states.\n")
    for title, rows in block_tables(sources.blocks, sources.loop, sources.divide,
                                     sources.divider):
        write(f"### {title}\n")
        write(markdown_table(["figure"] + corners + ["from"],
                             [[label] + cells + [source] for label, cells, source in rows]) + "\n")
    write("### Prescaler layout\n")
    write(markdown_table(["figure", "value", "from"], [
        ["Area of the two CML 2/3 cells (um2)", number(prescaler_figures["prescaler.area_um2"]),
         f"{EXTRACTED}, prescaler report"],
        ["Wiring capacitance (fF)", number(prescaler_figures["prescaler.wiring_fF"]),
         f"{EXTRACTED}, prescaler report"],
    ]) + "\n")

    write("## Plots\n")
    write("The plots are committed in doc/. They were drawn outside the run of the tables above, "
          "each by the command and from the run given under it.\n")
    for path, title, command, source in PLOTS:
        write(f"![{title}]({Path(path).relative_to('doc')})\n")
        write(f"{title}: `{command}`, {source}.\n")

    write("## Sign-off\n")
    checks = []
    for report in (main, prescaler):
        for name, check in report.data["checks"].items():
            if check.get("status") != "n/a":
                checks.append([report.name, name, check.get("status", ""),
                               number(check.get("seconds", 0.0), 4)])
    write(markdown_table(["configuration", "check", "status", "seconds"], checks) + "\n")
    write(markdown_table(["bench"] + [f"{corner} (CPU-s)" for corner in corners],
                         [[bench] + [number(value) for value in values]
                          for bench, values in cpu.items()]) + "\n")
    write(f"The logic bench runs once for every corner and took {number(logic_cpu)} s of CPU.\n")
    parts = [(key, first_clause(text)) for key, text in pending.items() if ":" not in key]
    if parts:
        write("Parts of the specification and the design review that are not built or not met "
              "yet (signoff/pending):\n")
        write(markdown_table(["item", "state"], [[f"`{key}`", text] for key, text in parts]) + "\n")
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the datasheet from the signoff reports")
    parser.add_argument("--reports", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--run", help="what the reports' run was, as the reports do not record it")
    args = parser.parse_args(argv)
    try:
        text = build(ROOT, Path(args.reports), args.run)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"datasheet: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
