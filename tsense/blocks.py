"""Block runs that give the real-number model its parameters at one corner and sample."""

import math
import os
import re
import subprocess
from pathlib import Path

from tsense import calibration, loop

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "benches" / "model"
INTEG1 = ROOT / "spice" / "integ1.spice"
INTEG2 = ROOT / "spice" / "integ2.spice"

# signoff's own start-up lines, so that these runs are the signed-off simulation
SPICEINIT = (
    "set num_threads=1\n"
    "set ng_nomodcheck\n"
    "set norefvalue\n"
    "set numdgt=10\n"
    "set ngbehavior=hsa\n"
    f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n"
)

OFFSET_TEMPS = (-40.0, 30.0, 125.0)
GAIN_HZ = 1.0
COMPARATOR_STEPS = 9  # +/- 50 mV down to 0.2 mV, about 0.002 LSB at the quantizer
# The strobe rises at 5 ns (comparator.cir). The decision is read 5 ns later, where the latch
# has long settled; a transient that stops there takes the same steps as a longer one.
COMPARATOR_READ_NS = 10.0
COMPARATOR_STOP_NS = 10.5

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockError(RuntimeError):
    pass


class Simulator:
    """Writes and runs ngspice decks in one folder, on the header and netlist that signoff gives.

    Each run is one ngspice process, one thread by the folder's .spiceinit, and blocks until it
    ends, so runs in several threads or folders go side by side.
    """

    def __init__(self, folder, header, netlist, vdd, command=("ngspice",)):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = float(vdd)
        self.command = tuple(command)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.restarts = 0  # operating points solved again from a supply ramp

    @classmethod
    def from_environment(cls, command=("ngspice",)):
        try:
            folder = os.environ["SIGNOFF_DIR"]
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            vdd = os.environ["SIGNOFF_VDD"]
        except KeyError as error:
            raise BlockError(f"{error.args[0]} is not set; run this through signoff") from error
        return cls(folder, header, netlist, vdd, command)

    def subfolder(self, name):
        """A simulator on the same header and netlist in a folder of this one's."""
        return Simulator(self.folder / name, self.header, self.netlist, self.vdd, self.command)

    def write(self, name, title, body, includes=()):
        """The deck name.sp: title, header, netlist, includes, body and .end."""
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {path}" for path in includes]
        deck = "\n".join(lines) + "\n" + body.rstrip() + "\n.end\n"
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        return path

    def run(self, name, title, body, includes=()):
        """Runs the deck and returns its log (name.log, written as ngspice goes)."""
        path = self.write(name, title, body, includes)
        log_path = self.folder / f"{name}.log"
        try:
            with open(log_path, "w") as log:
                result = subprocess.run([*self.command, "-b", path.name], cwd=self.folder, stdout=log,
                                        stderr=subprocess.STDOUT)
        except OSError as error:
            raise BlockError(f"ngspice did not finish {path}: {error}") from error
        output = log_path.read_text(errors="replace")
        if result.returncode != 0:
            raise BlockError(f"ngspice exited with {result.returncode} on {path}")
        for line in output.splitlines():
            lowered = line.lower()
            if re.search(r"\berror\b", lowered) or "no convergence" in lowered or "singular" in lowered:
                raise BlockError(f"{path.name}: ngspice reported: {line.strip()}")
        return output


def records(output, tag, fields, deck):
    """Lines 'tag value value ...' as tuples of floats; a garbled one fails."""
    pattern = re.compile(rf"^{tag}((?:\s+{_NUMBER})+)\s*$")
    rows = []
    for line in output.splitlines():
        if not line.startswith(tag + " "):
            continue
        match = pattern.match(line.strip())
        values = match.group(1).split() if match else []
        if len(values) != fields:
            raise BlockError(f"{deck}: garbled line {line.strip()!r}")
        rows.append(tuple(float(value) for value in values))
    return rows


# The conversion decks name the controller's image without a path: ngspice lowers the case of
# the .model line, and a path with capitals then leaves vvp without its file and the run waiting.
CONTROLLER_IMAGE = "tsense_ctrl.vvp"


def link_controller(folder, root=ROOT):
    """Links the built controller image into folder under the name that the decks use."""
    image = (Path(root) / "build" / "rtl" / CONTROLLER_IMAGE).resolve()
    if not image.is_file():
        raise BlockError(f"{image} does not exist (make rtl)")
    link = Path(folder) / CONTROLLER_IMAGE
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(image)
    return link


# The operating point can land on a false solution of the res_xhigh_po model far outside its
# range, held there by gmin, with the beta multiplier carrying a few uA (seen at ss_cold, -40 C,
# with mismatch; design notes). The cell has no such state in a transient, so such a point is
# solved again by a transient from a 2 us supply ramp.
STARTED_UA = 10.0


def started_op(tag):
    return [
        "op",
        "let supply_ua = -1e6*i(vdd)",
        f"if supply_ua lt {STARTED_UA:g}",
        '  set first_ua = "$&supply_ua"',
        "  optran 0 0 0 50n 20u 2u",
        "  op",
        "  optran 1 1 1 100n 10u 0",
        "  let again_ua = -1e6*i(vdd)",
        f'  echo "restart {tag} $first_ua $&again_ua"',
        "end",
    ]


def restarts(output, deck):
    """Points solved again from a supply ramp; one that still has not started fails."""
    count = 0
    for line in output.splitlines():
        if line.startswith("restart "):
            fields = line.split()
            try:
                again = float(fields[-1])
            except (ValueError, IndexError):
                raise BlockError(f"{deck}: garbled line {line.strip()!r}") from None
            if again < STARTED_UA:
                raise BlockError(f"{deck}: the bias cell did not start at {' '.join(fields[1:-2])}")
            count += 1
    return count


def temperature_step(temp):
    # The bias cell takes the card's resistor coefficient from xhigh_temp, and option temp also
    # sets $temp, so both follow each point.
    return [f"alterparam xhigh_temp = {temp:g}", "reset", f"option temp = {temp:g}"]


# FRONT END
def frontend(simulator, points):
    """VBE1 and VBE2 at each (temperature, code)."""
    points = sorted(set((float(temp), int(code)) for temp, code in points))
    body = [".control", "save v(VBE1) v(VBE2) i(vdd)"]
    for temp in sorted(set(temp for temp, _ in points)):
        body += temperature_step(temp)
        # A code changes only the trim pins' sources, which alter sets without a reset.
        for code in sorted(code for point_temp, code in points if point_temp == temp):
            for bit in range(5):
                body.append(f"alter @vt{bit}[dc] = {simulator.vdd * ((code >> bit) & 1):g}")
            body += started_op(f"{temp:g} C code {code}") + [
                # echo prints six digits, 1 uV here, which is 0.004 C on the reading; whole
                # microvolts and their fraction keep the operating point's own precision.
                "let uv1 = floor(1e6*v(VBE1))",
                "let fr1 = 1e6*v(VBE1) - uv1",
                "let uv2 = floor(1e6*v(VBE2))",
                "let fr2 = 1e6*v(VBE2) - uv2",
                f'echo "fe_point {temp:g} {code} $&uv1 $&fr1 $&uv2 $&fr2"',
            ]
    body.append(".endc")
    output = simulator.run("frontend", "Front end for the model", "\n".join(body),
                           includes=[CIRCUITS / "frontend.cir"])
    simulator.restarts += restarts(output, "frontend")
    table = {}
    for temp, code, vbe1, vbe2 in frontend_records(output):
        if not (0.2 < vbe1 < 1.2 and 0.0 < vbe2 - vbe1 < 0.2):
            raise BlockError(f"implausible front end at {temp:g} C, code {code:g}: {vbe1} V, {vbe2} V")
        table[(temp, int(code))] = (vbe1, vbe2)
    missing = [point for point in points if point not in table]
    if missing:
        raise BlockError(f"frontend gave no point at {missing}")
    return table


def frontend_records(output):
    """(temperature, code, VBE1, VBE2) from lines 'fe_point T code uV1 fraction1 uV2 fraction2'."""
    rows = []
    for temp, code, uv1, fraction1, uv2, fraction2 in records(output, "fe_point", 6, "frontend"):
        if not (0.0 <= fraction1 <= 1.0 and 0.0 <= fraction2 <= 1.0) or uv1 != int(uv1) or uv2 != int(uv2):
            raise BlockError(f"frontend: garbled point at {temp:g} C, code {code:g}")
        rows.append((temp, code, 1e-6 * (uv1 + fraction1), 1e-6 * (uv2 + fraction2)))
    return rows


# OTAS
def otas(simulator, temps=OFFSET_TEMPS):
    """OTA1 and OTA2 offsets (V) and DC gains at each temperature."""
    body = [".control", "save v(outp1) v(outn1) v(outp2) v(outn2) v(vcmo) i(vdd)"]
    for temp in temps:
        # Each analysis opens a new plot, so results travel in variables.
        body += temperature_step(temp) + started_op(f"{temp:g} C") + [
            "let offset1 = v(outp1) - v(outn1)",
            "let offset2 = v(outp2) - v(outn2)",
            "let common = v(vcmo)",
            'set offset1 = "$&offset1"',
            'set offset2 = "$&offset2"',
            'set vcmo = "$&common"',
            f"ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}",
            "let back1 = 1 - real(v(outp1) - v(outn1))",
            "let back2 = 1 - real(v(outp2) - v(outn2))",
            'set back1 = "$&back1"',
            'set back2 = "$&back2"',
            f'echo "ota_point {temp:g} $offset1 $offset2 $back1 $back2 $vcmo"',
        ]
    body.append(".endc")
    output = simulator.run("otas", "OTA offsets and gains for the model", "\n".join(body),
                           includes=[CIRCUITS / "otas.cir", CIRCUITS / "otas_start.cir"])
    simulator.restarts += restarts(output, "otas")
    table = {}
    for temp, vos1, vos2, shortfall1, shortfall2, vcmo in records(output, "ota_point", 6, "otas"):
        table[temp] = {
            "vcmo": vcmo,
            "vos1": vos1,
            "vos2": vos2,
            "gain1": unity_loop_gain(shortfall1),
            "gain2": unity_loop_gain(shortfall2),
        }
    missing = [temp for temp in temps if float(temp) not in table]
    if missing:
        raise BlockError(f"otas gave no point at {missing} C")
    return table


def unity_loop_gain(shortfall):
    # In unity feedback the output returns A/(1 + A) of a small signal in series with the input,
    # so it falls short by 1/(1 + A). The shortfall is printed rather than the ratio, whose
    # printed digits would not resolve it.
    if not 0.0 < shortfall < 0.5:
        raise BlockError(f"the OTA fell {shortfall} short of the input signal in unity feedback")
    return (1.0 - shortfall) / shortfall


# COMPARATOR
def comparator(simulator, common_modes):
    """Comparator trip point on U1 + U2 (V) at each temperature, inputs at VCMO."""
    temps = sorted(common_modes)
    body = [".control", "save v(y) v(vdda)"]
    for temp in temps:
        body += [f"option temp = {temp:g}", f"alter @vcm[dc] = {common_modes[temp]:.6f}"] + [
            "alter @vdif[dc] = 50m",
            f"tran 0.05n {COMPARATOR_STOP_NS:g}n",
            f"meas tran y_pos find v(y) at={COMPARATOR_READ_NS:g}n",
            "let half = 0.5*v(vdda)[0]",
            'set y_half = "$&half"',
            "let pos = y_pos gt half",
            'set pos_high = "$&pos"',
            "alter @vdif[dc] = -50m",
            f"tran 0.05n {COMPARATOR_STOP_NS:g}n",
            f"meas tran y_neg find v(y) at={COMPARATOR_READ_NS:g}n",
            "let neg = y_neg gt $y_half",
            'set neg_high = "$&neg"',
            "set low = -0.05",
            "set high = 0.05",
            f"repeat {COMPARATOR_STEPS}",
            "  let middle = 0.5*($low + $high)",
            '  set mid = "$&middle"',
            "  alter @vdif[dc] = $mid",
            f"  tran 0.05n {COMPARATOR_STOP_NS:g}n",
            f"  meas tran y_now find v(y) at={COMPARATOR_READ_NS:g}n",
            "  let now = y_now gt $y_half",
            "  if now eq $pos_high",
            "    set high = $mid",
            "  else",
            "    set low = $mid",
            "  end",
            "end",
            "let trip = 0.5*($low + $high)",
            f'echo "cmp_point {temp:g} $&trip $pos_high $neg_high"',
        ]
    body.append(".endc")
    output = simulator.run("comparator", "Comparator trip point for the model", "\n".join(body),
                           includes=[CIRCUITS / "comparator.cir"])
    table = {}
    for temp, trip, pos_high, neg_high in records(output, "cmp_point", 4, "comparator"):
        if pos_high != 1 or neg_high != 0:
            raise BlockError(f"comparator at {temp:g} C does not resolve +/- 50 mV the right way round")
        # y is high for U1 + U2 above the trip point
        table[temp] = -trip
    missing = [temp for temp in temps if float(temp) not in table]
    if missing:
        raise BlockError(f"comparator gave no point at {missing} C")
    return table


# CAPACITORS
INTEG1_NODES = {
    "VSSA": "0", "VDDA": "vdda", "P1E": "0", "P2E": "0", "P1EB": "vdda", "P2EB": "vdda",
    "VCMI": "vcm", "INP": "vcm", "INN": "vcm", "BPD": "vbot", "BND": "vbot", "BPV": "vbot", "BNV": "vbot",
}
INTEG2_NODES = {
    "VSSA": "0", "VDDA": "vdda", "P1E": "0", "P2E": "0", "P1EB": "vdda", "P2EB": "vdda",
    "VCMI": "vcm", "INP": "vcm", "INN": "vcm", "BOTP": "vbot", "BOTN": "vbot",
}
MEASURE_HZ = 1e6


def subcircuit_elements(path, name):
    """Element lines of one .subckt, continuation lines joined."""
    text = Path(path).read_text()
    lines = []
    inside = False
    in_header = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = lowered.split()[1] == name
            in_header = True
            continue
        if lowered.startswith(".ends"):
            inside = False
            continue
        if line.startswith("+"):
            if in_header or not inside:
                continue
            if not lines:
                raise BlockError(f"{path}: continuation before any element")
            lines[-1] += " " + line[1:].strip()
            continue
        in_header = False
        if inside:
            lines.append(line)
    if not lines:
        raise BlockError(f"{path} holds no subcircuit {name}")
    return lines


def mim_groups(elements):
    """MIM instances by their (top, bottom) node pair."""
    groups = {}
    for line in elements:
        fields = line.split()
        if len(fields) >= 4 and fields[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
            groups.setdefault((fields[1].upper(), fields[2].upper()), []).append(fields[0].lower())
    return groups


def node_deck(elements, node, nodes, prefix):
    """The parasitics on one node (switches, wire loads), copied with that node driven and every
    other node held; the MIM units are measured on their own."""
    lines = []
    for line in elements:
        fields = line.split()
        name = fields[0].lower()
        if name.startswith("x") and len(fields) >= 6 and "fet" in fields[5].lower():
            terminals, rest = fields[1:5], fields[5:]
        elif name.startswith("x") and len(fields) >= 4 and "cap_mim" in fields[3].lower():
            continue
        elif name.startswith("c") and len(fields) >= 4:
            terminals, rest = fields[1:3], fields[3:]
        else:
            terminals, rest = [], []
        upper = [terminal.upper() for terminal in terminals]
        if node not in upper:
            continue
        mapped = []
        for terminal in upper:
            if terminal == node:
                mapped.append(f"{prefix}_{node.lower()}")
            elif terminal in nodes:
                mapped.append(nodes[terminal])
            else:
                raise BlockError(f"node {terminal} on {node} has no bias in the capacitor deck")
        lines.append(" ".join([f"{name}_{prefix}_{node.lower()}"] + mapped + rest))
    if not lines:
        raise BlockError(f"nothing is connected to {node}")
    return lines


def capacitors(simulator):
    """Capacitances of both integrators from their netlists, with this sample's mismatch."""
    integ1 = subcircuit_elements(INTEG1, "integ1")
    integ2 = subcircuit_elements(INTEG2, "integ2")
    groups1 = mim_groups(integ1)
    groups2 = mim_groups(integ2)

    body = [".param xhigh_temp = 27", ".param vcm = 0.9", "vdd vdda 0 {vdd}", "vcm vcm 0 {vcm}", "vbot vbot 0 0.7"]
    plan = [("i1", integ1, INTEG1_NODES, "TOPP"), ("i1", integ1, INTEG1_NODES, "TOPN"),
            ("i2", integ2, INTEG2_NODES, "TOPP"), ("i2", integ2, INTEG2_NODES, "TOPN")]
    for prefix, elements, nodes, node in plan:
        body.append(f"vdrive_{prefix}_{node.lower()} {prefix}_{node.lower()} 0 dc {{vcm}} ac 1")
        body += node_deck(elements, node, nodes, prefix)

    # Each MIM group once more on its own, between a driven node and ground.
    for prefix, groups in (("g1", groups1), ("g2", groups2)):
        for (top, bottom), names in sorted(groups.items()):
            net = f"{prefix}_{top.lower()}_{bottom.lower()}"
            body.append(f"vdrive_{net} {net} 0 dc 0 ac 1")
            elements = integ1 if prefix == "g1" else integ2
            for name in names:
                body.append(f"{name}_{net} {net} 0 sky130_fd_pr__cap_mim_m3_1 "
                            + " ".join(_instance_size(elements, name)))
    drives = [line.split()[0] for line in body if line.startswith("vdrive_")]
    body += [".control", f"ac lin 1 {MEASURE_HZ:g} {MEASURE_HZ:g}"]
    for drive in drives:
        body += [f"let c_{drive[7:]} = abs(imag(i({drive})))/(2*pi*{MEASURE_HZ:g})",
                 f'echo "cap {drive[7:]} $&c_{drive[7:]}"']
    body.append(".endc")
    output = simulator.run("capacitors", "Integrator capacitances for the model", "\n".join(body))

    measured = {}
    for line in output.splitlines():
        if line.startswith("cap "):
            fields = line.split()
            if len(fields) != 3 or not re.fullmatch(_NUMBER, fields[2]):
                raise BlockError(f"capacitors: garbled line {line.strip()!r}")
            measured[fields[1]] = float(fields[2])
    expected = [drive[7:] for drive in drives]
    missing = [name for name in expected if name not in measured]
    if missing:
        raise BlockError(f"capacitors gave no value for {missing}")

    def group(prefix, top, bottom):
        key = f"{prefix}_{top.lower()}_{bottom.lower()}"
        if key not in measured:
            raise BlockError(f"no capacitors between {top} and {bottom}")
        return measured[key]

    values = {
        "c_delta_p": group("g1", "TOPP", "BPD"),
        "c_delta_n": group("g1", "TOPN", "BND"),
        "c_vbe_p": group("g1", "TOPP", "BPV"),
        "c_vbe_n": group("g1", "TOPN", "BNV"),
        "c_int1": 0.5 * (group("g1", "INP", "OUTN") + group("g1", "INN", "OUTP")),
        "c_top_p": measured["i1_topp"],
        "c_top_n": measured["i1_topn"],
        "c_s2": 0.5 * (group("g2", "TOPP", "BOTP") + group("g2", "TOPN", "BOTN")),
        "c_int2": 0.5 * (group("g2", "INP", "OUTN") + group("g2", "INN", "OUTP")),
        "c_top2": 0.5 * (measured["i2_topp"] + measured["i2_topn"]),
    }
    for name, value in values.items():
        if not (0.0 < value < 20e-12) or math.isnan(value):
            raise BlockError(f"implausible capacitance {name} = {value} F")
    return values


def _instance_size(elements, name):
    for line in elements:
        fields = line.split()
        if fields[0].lower() == name:
            sizes = [field for field in fields[4:] if "=" in field]
            if not sizes:
                raise BlockError(f"{name} has no size")
            return sizes
    raise BlockError(f"no instance {name}")


# CHARGE TRANSFER
TRANSFER_SAMPLES = 36  # before the chop at the nominal K, so OTA1's offset adds the same charge to every step
# U1's steps recover from the reset over about ten samples (1.04 times the charge in sample 2 at
# tt, 1.001 by sample 12), so the fit starts after them.
TRANSFER_FIRST = 12
FIRST_FALL_US = 3.0  # falling CLK edge of sample 1 in the core deck


def selection_source(selections, vdd):
    """PWL of the selections, each changing 0.3 ns after its sample's falling edge."""
    points = ["0 0"]
    level = 0
    for sample, selection in enumerate(selections, 1):
        if selection != level:
            t = (FIRST_FALL_US + sample - 1) * 1e-6 + 0.3e-9
            points += [f"{t:.10e} {level * vdd:g}", f"{t + 1e-9:.10e} {selection * vdd:g}"]
            level = selection
    return "vsel sel_src 0 pwl(" + " ".join(points) + ")"


def charge_transfer(simulator, selections, capacitors, gain1, temp):
    """Charge that integ1 takes in per charge sampled, for delta-VBE and for VBE, with the
    selections of one conversion forced on the analog core without the controller, at temp.

    The steps of U1 at the end of phase 2 are fitted to the charges that the static VBE1 and
    VBE2 would give on the netlist's capacitors, from sample TRANSFER_FIRST on.
    """
    selections = [int(bit) for bit in selections[:TRANSFER_SAMPLES]]
    if len(selections) < TRANSFER_SAMPLES or selections[0] != 0:
        raise BlockError("the charge-transfer run needs the selections of a whole conversion, starting at 0")
    stop_us = FIRST_FALL_US + TRANSFER_SAMPLES
    body = [selection_source(selections, simulator.vdd), ".control", "save v(U1P) v(U1N) v(VBE1) v(VBE2) i(vdd)"]
    body += temperature_step(temp) + started_op("static") + [
        "let vb1 = v(VBE1)", "let vb2 = v(VBE2)", 'echo "core_static $&vb1 $&vb2"',
        f"tran 2n {stop_us:g}u"]
    for sample in range(1, TRANSFER_SAMPLES + 1):
        t = (FIRST_FALL_US + sample - 1 + 0.495) * 1e-6
        body += [f"meas tran up{sample} find v(U1P) at={t:.6e}", f"meas tran un{sample} find v(U1N) at={t:.6e}",
                 f"let u{sample} = up{sample} - un{sample}", f'echo "core_u1 {sample} $&u{sample}"']
    body.append(".endc")
    output = simulator.run("core", "Analog core with forced selections for the model", "\n".join(body),
                           includes=[ROOT / "spice" / "integ1.spice", ROOT / "spice" / "integ2.spice",
                                     CIRCUITS / "core.cir"])
    simulator.restarts += restarts(output, "core")
    static = records(output, "core_static", 2, "core")
    steps = dict((int(sample), u1) for sample, u1 in records(output, "core_u1", 2, "core"))
    if len(static) != 1 or sorted(steps) != list(range(1, TRANSFER_SAMPLES + 1)):
        raise BlockError("core gave no static front end or not every sample's U1")
    vbe1, vbe2 = static[0]
    return fit_transfer(steps, selections, vbe1, vbe2, capacitors, gain1, first=TRANSFER_FIRST)


def fit_transfer(u1, selections, vbe1, vbe2, capacitors, gain1, first=2):
    """Efficiencies from U1 at the end of each sample's phase 2 (u1[sample], sample from 1),
    fitted on the steps into samples first and later.

    Each step is charge over the finite-gain integrator's capacitance; delta-VBE steps and VBE
    steps are fitted separately by least squares. Both halves step in every sample, so each
    charge comes from the two halves' capacitors together.
    """
    c_sampled = 0.5 * sum(capacitors[name] for name in ("c_delta_p", "c_vbe_p", "c_top_p",
                                                        "c_delta_n", "c_vbe_n", "c_top_n"))
    c_effective = capacitors["c_int1"] * (1.0 + 1.0 / gain1) + c_sampled / gain1
    expected = {0: (capacitors["c_delta_p"] + capacitors["c_delta_n"]) * (vbe2 - vbe1) / c_effective,
                1: -(capacitors["c_vbe_p"] + capacitors["c_vbe_n"]) * vbe1 / c_effective}
    products = {0: 0.0, 1: 0.0}
    squares = {0: 0.0, 1: 0.0}
    if first < 2:
        raise BlockError("the first step of U1 ends sample 2")
    for sample in range(first, len(selections) + 1):
        selection = selections[sample - 1]
        step = u1[sample] - u1[sample - 1]
        products[selection] += expected[selection] * step
        squares[selection] += expected[selection] ** 2
    if not squares[0] or not squares[1]:
        raise BlockError("the charge-transfer run needs samples of both selections")
    eta_delta = products[0] / squares[0]
    eta_vbe = products[1] / squares[1]
    for name, value in (("delta-VBE", eta_delta), ("VBE", eta_vbe)):
        if not 0.9 < value < 1.1:
            raise BlockError(f"implausible {name} charge transfer {value}")
    return {"eta_delta": eta_delta, "eta_vbe": eta_vbe}


# INTERPOLATION
def cubic(points, temp):
    """Value at temp on the cubic through the four points nearest to it, from (temperature,
    value) points in any order. Local, so a point moves only the curve within two intervals of
    it; the ends take the first or last four points. No extrapolation."""
    points = sorted((float(t), float(v)) for t, v in points)
    temps = [t for t, _ in points]
    if len(points) < 4:
        raise BlockError("a cubic needs at least four temperatures")
    if len(set(temps)) != len(temps):
        raise BlockError("a cubic needs distinct temperatures")
    if any(math.isnan(v) or math.isinf(v) for _, v in points):
        raise BlockError("a cubic needs finite values")
    temp = float(temp)
    if not temps[0] <= temp <= temps[-1]:
        raise BlockError(f"{temp:g} C lies outside {temps[0]:g} to {temps[-1]:g} C")
    below = max(i for i, t in enumerate(temps) if t <= temp)
    start = min(max(below - 1, 0), len(points) - 4)
    window = points[start:start + 4]
    value = 0.0
    for i, (ti, vi) in enumerate(window):
        weight = 1.0
        for j, (tj, _) in enumerate(window):
            if i != j:
                weight *= (temp - tj) / (ti - tj)
        value += weight * vi
    return value


# FRONT END OVER TEMPERATURE FROM FEWER RUNS
def ideal_reading_c(vbe1, vbe2):
    """Reading of an ideal loop on a front end, A mu + B with the calibration's alpha."""
    return calibration.A * loop.mu_of(vbe1, vbe2 - vbe1, alpha=calibration.ALPHA) + calibration.B


def knot_runs(simulated, code, knots):
    """(temperature, (VBE1, VBE2)) of the runs at the knots and one code, by temperature."""
    code = int(code)
    missing = [temp for temp in knots if (float(temp), code) not in simulated]
    if missing:
        raise BlockError(f"the sweep has no front-end run at {missing[0]:g} C, code {code}")
    return sorted((float(temp), simulated[(float(temp), code)]) for temp in knots)


def cubic_miss(simulated, code, knots):
    """Largest reading miss of the cubic through the other knots at each inner knot, in C."""
    runs = knot_runs(simulated, code, knots)
    if len(runs) < 5:
        raise BlockError("checking the cubic needs five temperatures or more")
    worst = 0.0
    for index in range(1, len(runs) - 1):
        temp, (vbe1, vbe2) = runs[index]
        others = runs[:index] + runs[index + 1:]
        guess = [cubic([(t, values[field]) for t, values in others], temp) for field in (0, 1)]
        worst = max(worst, abs(ideal_reading_c(*guess) - ideal_reading_c(vbe1, vbe2)))
    return worst


def sweep_points(simulated, code, temps, knots):
    """(VBE1, VBE2) at each temperature and one code, keyed (temperature, code): a run's own
    point where simulated holds one, else the local cubic (cubic) through the runs at the
    knots. simulated maps (temperature, code) to (VBE1, VBE2)."""
    code = int(code)
    runs = knot_runs(simulated, code, knots)
    points = {}
    for temp in temps:
        key = (float(temp), code)
        if key in simulated:
            points[key] = simulated[key]
        else:
            points[key] = tuple(cubic([(run_temp, values[index]) for run_temp, values in runs], temp)
                                for index in (0, 1))
    return points


def quadratic(points, temp):
    """Value at temp through three (temperature, value) points."""
    if len(points) != 3:
        raise BlockError("a drift needs exactly three temperatures")
    (t0, v0), (t1, v1), (t2, v2) = sorted(points)
    return (v0 * (temp - t1) * (temp - t2) / ((t0 - t1) * (t0 - t2))
            + v1 * (temp - t0) * (temp - t2) / ((t1 - t0) * (t1 - t2))
            + v2 * (temp - t0) * (temp - t1) / ((t2 - t0) * (t2 - t1)))
