"""The loop filter as a passive RC network, valued at the corner from its own netlist."""

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from convclock import spice

CELL = "lf"
INPUT, OUTPUT, GROUND = "in", "vtune", "vss"
RESISTOR_MODELS = ("rppd", "rhigh", "rsil")  # a b body
CAPACITOR_MODELS = ("cap_cmim",)  # plus minus

# every filter node sits near vtune in lock, and the window centre is where we bias them
BIAS = 1.6
FREQUENCY = 1e6
ELEMENT_DECK = "bench/lf_elements.sp"
AC_DECK = "bench/lf_ac.sp"
AC_FILE = "lf_ac.txt"
AC_BAND = (1e4, 1e8)
TOLERANCE = 0.005

CMIM_AREA_LIMIT = 0.12e-6  # m^2

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class FilterError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise FilterError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# netlist

@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # resistor or capacitor
    nodes: tuple
    model: str  # kit model, or "" for a SPICE primitive
    rest: str  # parameters or value, as written

    def line(self, nodes, name=None):
        head = [name or self.name, *nodes]
        return " ".join(head + ([self.model] if self.model else []) + [self.rest]).rstrip()

    def parameters(self):
        values = {}
        for item in self.rest.split():
            key, equal, value = item.partition("=")
            if equal:
                values[key] = value
        return values


@dataclass(frozen=True)
class Cell:
    ports: tuple
    devices: tuple


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0]
        line = re.split(r"\s\$", line)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FilterError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    tokens = line.split()
    name = tokens[0]
    if not NAME.match(name):
        raise FilterError(f"device name '{name}' is not a plain name")
    if name.startswith("x"):
        plain = [token for token in tokens[1:] if "=" not in token]
        if not plain:
            raise FilterError(f"{name}: no model")
        model = plain[-1]
        if model in RESISTOR_MODELS:
            kind, count = "resistor", 3
        elif model in CAPACITOR_MODELS:
            kind, count = "capacitor", 2
        else:
            raise FilterError(f"{name}: model '{model}' is neither a kit resistor nor a cap_cmim")
        nodes = tuple(plain[:-1])
        rest = " ".join(tokens[1 + len(plain):])
        if tokens[1:1 + len(plain)] != plain:
            raise FilterError(f"{name}: parameters before the model")
    elif name[0] in "rc":
        kind, count, model = ("resistor" if name[0] == "r" else "capacitor"), 2, ""
        nodes = tuple(tokens[1:3])
        rest = " ".join(tokens[3:])
        if not rest:
            raise FilterError(f"{name}: no value")
    else:
        raise FilterError(f"{name}: only resistors and capacitors may sit in the loop filter")
    if len(nodes) != count:
        raise FilterError(f"{name}: {len(nodes)} nodes where a {model or kind} has {count}")
    if len(set(nodes[:2])) < 2:
        raise FilterError(f"{name}: both ends on {nodes[0]}")
    return Device(name, kind, nodes, model, rest)


def parse_cell(text, name=CELL):
    """The devices of subcircuit `name`, checked for a filter that the model can use."""
    ports, devices, inside, found = None, [], False, 0
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            found += 1
            inside = True
            ports = tuple(token for token in tokens[2:] if "=" not in token)
            continue
        if not inside:
            continue
        if tokens[0] == ".ends":
            inside = False
            continue
        if tokens[0].startswith("."):
            raise FilterError(f"{name}: '{tokens[0]}' inside the filter is not handled")
        devices.append(parse_device(line))
    if found != 1:
        raise FilterError(f"subcircuit {name}: found {found} times, want once")
    if inside:
        raise FilterError(f"subcircuit {name}: no .ends")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise FilterError(f"{name}: a device name is used twice")
    cell = Cell(ports, tuple(devices))
    check_topology(cell)
    return cell


def check_topology(cell):
    """Raise for a filter with a missing or dangling element."""
    for port in (INPUT, OUTPUT, GROUND):
        if port not in cell.ports:
            raise FilterError(f"{CELL}: no port '{port}' in {list(cell.ports)}")
    if not cell.devices:
        raise FilterError(f"{CELL}: no devices")
    touches = {}
    for device in cell.devices:
        for node in device.nodes:
            touches[node] = touches.get(node, 0) + 1
    for port in (INPUT, OUTPUT, GROUND):
        if port not in touches:
            raise FilterError(f"{CELL}: nothing connects to port {port}")
    for node, count in touches.items():
        if node not in cell.ports and count < 2:
            raise FilterError(f"{CELL}: node {node} has one connection, an element is missing")
    if not any(device.kind == "capacitor" and GROUND in device.nodes for device in cell.devices):
        raise FilterError(f"{CELL}: no capacitor to {GROUND}")

    # vtune must hang off the pump node through resistors
    reached, frontier = {INPUT}, [INPUT]
    while frontier:
        node = frontier.pop()
        for device in cell.devices:
            if device.kind == "resistor" and node in device.nodes[:2]:
                for other in device.nodes[:2]:
                    if other not in reached:
                        reached.add(other)
                        frontier.append(other)
    if OUTPUT not in reached:
        raise FilterError(f"{CELL}: no resistive path from {INPUT} to {OUTPUT}")


def cmim_area(cell):
    """Drawn cap_cmim area (m^2) from the instances' w, l and m."""
    area = 0.0
    for device in cell.devices:
        if device.model in CAPACITOR_MODELS:
            values = device.parameters()
            try:
                area += (spice_number(values["w"]) * spice_number(values["l"])
                         * spice_number(values.get("m", "1")))
            except KeyError as error:
                raise FilterError(f"{device.name}: no {error.args[0]}") from error
    return area


def check_realistic(cell):
    if cmim_area(cell) > CMIM_AREA_LIMIT:
        raise FilterError(f"{CELL}: {cmim_area(cell) * 1e12:.0f} um^2 of cap_cmim exceeds "
                          f"{CMIM_AREA_LIMIT * 1e12:.0f} um^2")


# values

@dataclass(frozen=True)
class Element:
    """One device as the corner's models see it: its admittance at FREQUENCY, split into
    conductance and capacitance over its terminals (rows and columns sum to zero)."""

    name: str
    kind: str
    nodes: tuple
    conductance: tuple
    capacitance: tuple

    @property
    def value(self):
        """Ohm between the first two terminals for a resistor, farad for a capacitor."""
        if self.kind == "resistor":
            conductance = -self.conductance[0][1]
            return 1.0 / conductance if conductance > 0 else float("nan")
        return -self.capacitance[0][1]

    def record(self):
        return {"kind": self.kind, "nodes": list(self.nodes), "value": self.value,
                "conductance_s": [list(row) for row in self.conductance],
                "capacitance_f": [list(row) for row in self.capacitance]}

    @classmethod
    def from_record(cls, name, record):
        try:
            element = cls(name, record["kind"], tuple(record["nodes"]),
                          tuple(tuple(float(v) for v in row) for row in record["conductance_s"]),
                          tuple(tuple(float(v) for v in row) for row in record["capacitance_f"]))
        except (KeyError, TypeError, ValueError) as error:
            raise FilterError(f"element {name}: bad record ({error})") from error
        element.check()
        return element

    def check(self):
        size = len(self.nodes)
        for label, matrix in (("conductance", self.conductance), ("capacitance", self.capacitance)):
            array = np.asarray(matrix, dtype=float)
            if array.shape != (size, size) or not np.all(np.isfinite(array)):
                raise FilterError(f"{self.name}: {label} is not a finite {size}x{size} matrix")
        if self.kind not in ("resistor", "capacitor"):
            raise FilterError(f"{self.name}: kind '{self.kind}'")
        if not self.value > 0:
            raise FilterError(f"{self.name}: value {self.value!r} must be positive")
        if self.kind == "capacitor" and np.any(np.asarray(self.conductance) != 0):
            raise FilterError(f"{self.name}: a capacitor conducts")


def positive(name, value):
    if not isinstance(value, (int, float, np.floating)) or not np.isfinite(value) or value <= 0:
        raise FilterError(f"{name}: value {value!r} must be a positive number")
    return float(value)


def resistor(name, a, b, ohm):
    g = 1.0 / positive(name, ohm)
    return Element(name, "resistor", (a, b), ((g, -g), (-g, g)), ((0.0, 0.0), (0.0, 0.0)))


def capacitor(name, a, b, farad):
    farad = positive(name, farad)
    return Element(name, "capacitor", (a, b), ((0.0, 0.0), (0.0, 0.0)),
                   ((farad, -farad), (-farad, farad)))


def indefinite(matrix):
    """Add the last terminal's row and column to a matrix measured with it grounded."""
    matrix = np.asarray(matrix, dtype=float)
    size = matrix.shape[0] + 1
    full = np.zeros((size, size))
    full[:-1, :-1] = matrix
    full[-1, :-1] = -matrix.sum(axis=0)
    full[:-1, -1] = -matrix.sum(axis=1)
    full[-1, -1] = matrix.sum()
    return full


@dataclass(frozen=True, eq=False)
class LoopFilter:
    """Nodal model of the filter: C dv/dt = -G v + i_pump at the input, with vtune read out.

    Ground is vss. cvco is the VCO's input capacitance, added at vtune and kept out of the
    kit's capacitor spread.
    """

    elements: tuple
    cvco: float = 0.0
    input: str = INPUT
    output: str = OUTPUT
    ground: str = GROUND
    source: str = ""
    nodes: tuple = field(init=False)

    def __post_init__(self):
        if not self.elements:
            raise FilterError("loop filter: no elements")
        for element in self.elements:
            if not isinstance(element, Element):
                raise FilterError(f"loop filter: {element!r} is not an Element")
            element.check()
        if not isinstance(self.cvco, (int, float, np.floating)) or not np.isfinite(self.cvco) \
                or self.cvco < 0:
            raise FilterError(f"loop filter: cvco {self.cvco!r} must be a number >= 0")
        nodes = []
        for element in self.elements:
            for node in element.nodes:
                if node != self.ground and node not in nodes:
                    nodes.append(node)
        for port in (self.input, self.output):
            if port not in nodes:
                raise FilterError(f"loop filter: no element reaches {port}")
        object.__setattr__(self, "nodes", tuple(nodes))
        conductance, capacitance = self.matrices()
        if np.linalg.matrix_rank(capacitance) < len(nodes):
            bare = [n for n, c in zip(nodes, np.diag(capacitance)) if c <= 0]
            raise FilterError(f"loop filter: no capacitance at {bare or 'some node'}")

    def matrices(self):
        size = len(self.nodes)
        index = {node: i for i, node in enumerate(self.nodes)}
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        for element in self.elements:
            rows = [index.get(node) for node in element.nodes]
            for i, row in enumerate(rows):
                for j, column in enumerate(rows):
                    if row is None or column is None:
                        continue
                    conductance[row, column] += element.conductance[i][j]
                    capacitance[row, column] += element.capacitance[i][j]
        capacitance[index[self.output], index[self.output]] += self.cvco
        return conductance, capacitance

    def with_vco(self, cvco_farad):
        """The same filter with the VCO's input capacitance at vtune."""
        return replace(self, cvco=float(cvco_farad))

    def spread(self, resistance=1.0, capacitance=1.0):
        """Every resistor scaled by `resistance`, every capacitance of the cell by
        `capacitance`; the VCO's share stays."""
        scaled = []
        for element in self.elements:
            conductance = np.asarray(element.conductance)
            if element.kind == "resistor":
                conductance = conductance / resistance
            scaled.append(replace(element,
                                  conductance=tuple(map(tuple, conductance)),
                                  capacitance=tuple(map(tuple, np.asarray(element.capacitance)
                                                        * capacitance))))
        return replace(self, elements=tuple(scaled))

    def state_space(self):
        """(a, b, c) of dx/dt = a x + b i_pump, vtune = c x, x the node voltages."""
        conductance, capacitance = self.matrices()
        inverse = np.linalg.inv(capacitance)
        source = np.zeros(len(self.nodes))
        source[self.nodes.index(self.input)] = 1.0
        readout = np.zeros(len(self.nodes))
        readout[self.nodes.index(self.output)] = 1.0
        return -inverse @ conductance, inverse @ source, readout

    def impedance(self, f):
        """vtune over pump current (ohm) at frequency f (Hz), f > 0."""
        f = np.asarray(f, dtype=float)
        conductance, capacitance = self.matrices()
        source = np.zeros(len(self.nodes), dtype=complex)
        source[self.nodes.index(self.input)] = 1.0
        out = self.nodes.index(self.output)
        values = [np.linalg.solve(conductance + 2j * np.pi * x * capacitance, source)[out]
                  for x in np.atleast_1d(f)]
        return np.reshape(np.array(values), f.shape)

    def total_capacitance(self):
        return float(np.sum(self.matrices()[1]))

    def record(self):
        return {"source": self.source, "ground": self.ground, "input": self.input,
                "output": self.output,
                "elements": {element.name: element.record() for element in self.elements}}

    @classmethod
    def from_record(cls, record):
        try:
            elements = tuple(Element.from_record(name, item)
                             for name, item in record["elements"].items())
            return cls(elements, input=record["input"], output=record["output"],
                       ground=record["ground"], source=record["source"])
        except (KeyError, AttributeError) as error:
            raise FilterError(f"filter record: missing {error}") from error


def example(cvco=0.3e-12):
    """The first cut's placement as ideal elements (R1 C1 zero, C2, R3 C3, R4 C4 at vtune).
    Unit tests and worked examples use it; the model at a corner never does."""
    return LoopFilter((
        resistor("r1", "in", "n1", 7.94e3), capacitor("c1", "n1", GROUND, 141.5e-12),
        capacitor("c2", "in", GROUND, 3.45e-12),
        resistor("r3", "in", "n3", 10e3), capacitor("c3", "n3", GROUND, 1.44e-12),
        resistor("r4", "n3", "vtune", 14.4e3), capacitor("c4", "vtune", GROUND, 0.2e-12),
    ), cvco=cvco, source="example")


# at the corner, through ngspice

def element_text(cell, bias=BIAS, frequency=FREQUENCY):
    """Each device once for every terminal but its last, that terminal driven, the others
    held at the bias. The control block prints the admittances as figures."""
    lines = ["* every device alone, one copy a driven terminal"]
    control = [".control", "set numdgt=12", f"ac lin 1 {frequency:g} {frequency:g}"]
    for device in cell.devices:
        count = len(device.nodes)
        for drive in range(count - 1):
            copy = f"{device.name}_d{drive}"
            nodes = [f"{copy}_t{t}" for t in range(count - 1)] + ["0"]
            lines.append(device.line(nodes, name=copy))
            for t in range(count - 1):
                ac = " ac 1" if t == drive else ""
                lines.append(f"v{copy}_t{t} {copy}_t{t} 0 dc {{filter_bias}}{ac}")
                control.append(f"let lf_{copy}_t{t}_g = real(-i(v{copy}_t{t}))")
                control.append(f"let lf_{copy}_t{t}_c = imag(-i(v{copy}_t{t}))/(2*pi*{frequency:g})")
                control.append(f"print lf_{copy}_t{t}_g lf_{copy}_t{t}_c")
    control.append(".endc")
    return "\n".join(lines + control) + "\n", {"filter_bias": f"{bias:g}"}


def element_values(cell, figures, frequency=FREQUENCY):
    """Elements from the printed admittances; the last terminal's row follows from KCL."""
    elements = []
    for device in cell.devices:
        count = len(device.nodes)
        conductance = np.zeros((count - 1, count - 1))
        capacitance = np.zeros((count - 1, count - 1))
        for drive in range(count - 1):
            for t in range(count - 1):
                key = f"lf_{device.name}_d{drive}_t{t}"
                for matrix, suffix in ((conductance, "g"), (capacitance, "c")):
                    value = figures.get(f"{key}_{suffix}")
                    if value is None or not np.isfinite(value):
                        raise FilterError(f"{device.name}: no figure {key}_{suffix}")
                    matrix[t, drive] = value
        if device.kind == "capacitor":
            # the kit's series resistance shows as a small real part; a capacitor must not
            # conduct at DC, so we keep its capacitance alone
            if np.max(np.abs(conductance)) > 1e-3 * np.max(np.abs(capacitance)) * 2 * np.pi * frequency:
                raise FilterError(f"{device.name}: loss too large for a capacitor")
            conductance[:] = 0.0
        element = Element(device.name, device.kind, device.nodes,
                          tuple(map(tuple, indefinite(conductance))),
                          tuple(map(tuple, indefinite(capacitance))))
        element.check()
        elements.append(element)
    return tuple(elements)


def cell_impedance(setup, folder, bias=BIAS):
    """ngspice .ac of the whole filter cell: frequencies (Hz) and vtune / i_in (ohm)."""
    result = spice.run(AC_DECK, folder, setup, {"filter_bias": f"{bias:g}",
                                                "fstart": f"{AC_BAND[0]:g}",
                                                "fstop": f"{AC_BAND[1]:g}"})
    rows = np.asarray(result.table(AC_FILE), dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] < 10:
        raise FilterError(f"{folder}: {AC_FILE} has shape {rows.shape}, want 3 columns")
    if not np.all(np.isfinite(rows)):
        raise FilterError(f"{folder}: non-finite values in {AC_FILE}")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


def model_error(network, frequency, impedance):
    """Largest |Z_model / Z_cell - 1| over the points."""
    return float(np.max(np.abs(network.impedance(frequency) / impedance - 1)))


@dataclass(frozen=True, eq=False)
class CornerFilter:
    cell: Cell
    network: LoopFilter
    error: float  # against the cell's own .ac at this corner

    def with_vco(self, cvco_farad):
        return self.network.with_vco(cvco_farad)

    def figures(self):
        values = {f"lf_{element.name}": element.value for element in self.network.elements}
        values["lf_model_error_pct"] = self.error * 100
        return values


def at_corner(setup, folder, bias=BIAS):
    """The loop filter of setup's netlist, valued at its corner, and checked against an .ac
    of the whole cell within TOLERANCE over AC_BAND."""
    folder = Path(folder)
    cell = parse_cell(setup.netlist)
    text, params = element_text(cell, bias)
    result = spice.run(ELEMENT_DECK, folder / "elements", setup, params,
                       generated={"elements.spice": text})
    network = LoopFilter(element_values(cell, result.figures),
                         source=f"{CELL} at {setup.corner}, {setup.temp:g} C (ngspice)")
    frequency, impedance = cell_impedance(setup, folder / "ac", bias)
    error = model_error(network, frequency, impedance)
    if error > TOLERANCE:
        raise FilterError(f"filter model differs from the cell's .ac by {error * 100:.2f} % "
                          f"at {setup.corner}, more than {TOLERANCE * 100:.1f} %")
    return CornerFilter(cell, network, error)
