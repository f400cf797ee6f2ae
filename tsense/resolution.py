import cmath
import math
import os
import re
import struct
import subprocess
import sys
from functools import lru_cache
from pathlib import Path

from tsense import blocks, measure
from tsense.model import NOISE_TERMS as MODEL_TERMS
from tsense.frontend_fit import ARRAY_ALPHA

ROOT = Path(__file__).resolve().parent.parent
SUBCIRCUITS = ("spice/integ1.spice", "spice/integ2.spice")

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 1e6
SAMPLES = 512
ARRAY_UNITS = ARRAY_ALPHA + 1  # units a half in integ1
CINT1_UNITS = 16  # Cint1 in sampling units
STEPPING_HALVES = 2  # both halves of integ1 step in every normal-mode sample
FREQUENCY_LOW = 1.0  # readings over about a second
FREQUENCY_HIGH = 1e10
POINTS_PER_DECADE = 20
POINTS_PER_LOBE = 8

# res_xhigh_po instances of the bias cell
POLY_RESISTORS = ("xr1", "xra", "xrb", "xrc", "xrd")

# instance prefixes, first match wins
GROUPS = (
    ("ota1", "xint1.xota."),
    ("switches1", "xint1."),
    ("ota2", "xint2.xota."),
    ("switches2", "xint2."),
    ("frontend", "xfe."),
    ("bias", "xbias."),
    ("bias", "rnz"),
)
CHOPPED = ("ota1",)
# Shares as the datasheet gives them; both integrators' switches count as switches
SHARES = {"frontend": "frontend", "bias": "bias", "ota1": "ota1", "ota2": "ota2",
          "switches1": "switches", "switches2": "switches", "other": "other"}
MODEL_LENGTHS = (128, 512)

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_PRINTED = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({_NUMBER})\s*$", re.IGNORECASE)


class ResolutionError(RuntimeError):
    pass


# WEIGHTS
def weights(n):
    """Weight in D of the charge sampled in cycle j = 1..n."""
    if n < 1:
        raise ValueError("n must be at least 1")
    return [n - j + 1 for j in range(1, n + 1)]


def full_scale(n):
    return n * (n + 1) // 2


def chop_position(n):
    """K with K*n - K*(K - 1)/2 nearest n*(n + 1)/4, where OTA1's offset cancels."""
    return min(range(1, n), key=lambda k: abs(k * n - k * (k - 1) / 2 - n * (n + 1) / 4))


def chopped(values, k):
    return [value if j <= k else -value for j, value in enumerate(values, 1)]


def white_gain(values, scale):
    """rms of sum(values[j] * x[j]) / scale for white x of unit variance."""
    return math.sqrt(sum(value * value for value in values)) / scale


# SPECTRA
def transfer_power(frequency, values, scale, clock=CLOCK_HZ):
    """|sum over j of values[j] exp(-i 2 pi f j / clock)|^2 / scale^2."""
    z = cmath.exp(-2j * math.pi * frequency / clock)
    total = 0j
    for value in reversed(values):
        total = total * z + value
    return abs(total) ** 2 / scale ** 2


def interpolate(frequency, density, f):
    """Density at f, straight between points on log-log axes."""
    if not frequency[0] * (1 - 1e-9) <= f <= frequency[-1] * (1 + 1e-9):
        raise ValueError(f"{f} Hz lies outside the spectrum")
    f = min(max(f, frequency[0]), frequency[-1])
    low, high = 0, len(frequency) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if frequency[middle] <= f:
            low = middle
        else:
            high = middle
    f_a, f_b, d_a, d_b = frequency[low], frequency[high], density[low], density[high]
    if f == f_a:
        return d_a
    if d_a <= 0.0 or d_b <= 0.0:
        return d_a + (d_b - d_a) * (f - f_a) / (f_b - f_a)
    return d_a * (d_b / d_a) ** (math.log(f / f_a) / math.log(f_b / f_a))


def band_power(frequency, density, low, high):
    """Integral of density^2 from low to high, a power law between points."""
    edges = [low] + [f for f in frequency if low < f < high] + [high]
    total = 0.0
    for f_a, f_b in zip(edges, edges[1:]):
        s_a = interpolate(frequency, density, f_a) ** 2
        s_b = interpolate(frequency, density, f_b) ** 2
        if s_a <= 0.0 or s_b <= 0.0:
            total += 0.5 * (s_a + s_b) * (f_b - f_a)
            continue
        slope = math.log(s_b / s_a) / math.log(f_b / f_a)
        if abs(slope + 1.0) < 1e-9:
            total += s_a * f_a * math.log(f_b / f_a)
        else:
            total += s_a * f_a / (slope + 1.0) * ((f_b / f_a) ** (slope + 1.0) - 1.0)
    return total


@lru_cache(maxsize=8)
def _transfer_grid(values, scale, clock, low, high):
    step = clock / len(values) / POINTS_PER_LOBE
    points = {low, high}
    points.update(low + step * index for index in range(1, int((high - low) / step) + 1))
    decades = math.log10(high / low)
    count = max(1, int(decades * 50))
    points.update(low * 10 ** (decades * index / count) for index in range(1, count))
    grid = sorted(f for f in points if low <= f <= high)
    return grid, [transfer_power(f, values, scale, clock) for f in grid]


def spectral_variance(frequency, density, values, scale, clock=CLOCK_HZ):
    """Variance of sum(values[j] * x(j / clock)) / scale for x of this one-sided density.

    Below half the clock the transfer of the weights is taken point by point. Above, the
    density is taken as flat over each clock period, so the transfer enters with its mean.
    """
    check_spectrum(frequency, density)
    half = clock / 2
    total = 0.0
    if frequency[0] < half:
        grid, transfer = _transfer_grid(tuple(values), scale, clock, frequency[0], min(half, frequency[-1]))
        terms = [interpolate(frequency, density, f) ** 2 * gain for f, gain in zip(grid, transfer)]
        total += sum(0.5 * (a + b) * (f_b - f_a) for a, b, f_a, f_b in zip(terms, terms[1:], grid, grid[1:]))
    if frequency[-1] > half:
        mean = sum(value * value for value in values) / scale ** 2
        total += mean * band_power(frequency, density, max(half, frequency[0]), frequency[-1])
    return total


def check_spectrum(frequency, density):
    if len(frequency) < 2 or len(frequency) != len(density):
        raise ResolutionError("a noise spectrum needs two points or more and one density a frequency")
    if any(not math.isfinite(f) or f <= 0.0 for f in frequency):
        raise ResolutionError("noise spectrum frequencies must be positive and finite")
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise ResolutionError("noise spectrum frequencies must rise")
    if any(not math.isfinite(d) or d < 0.0 for d in density):
        raise ResolutionError("noise densities must be finite and not negative")


# PROPAGATION
def reference_voltage(vbe1, dvbe, alpha=ARRAY_ALPHA):
    """Differential charge per unit of mu, in volts on one unit capacitor."""
    return STEPPING_HALVES * (vbe1 + alpha * dvbe)


def noise_mu(first, second, vref, n=SAMPLES, k=None, clock=CLOCK_HZ):
    """rms of D/W, in total and by group.

    first maps a group to the (frequency, density) of integ1's sampled charge in volts on
    one unit; the CHOPPED groups change sign after sample K. second is integ2's sampled
    noise referred to U1, one (frequency, density) or a map of groups to them. It reaches D
    with weight 1 a sample, divided by the step of U1 per unit of mu, vref / CINT1_UNITS, so
    the loop shapes it once more. Its shares are named integ2_input, or integ2_GROUP.
    """
    if k is None:
        k = chop_position(n)
    ramp = weights(n)
    scale = full_scale(n)
    shares = {}
    for group, (frequency, density) in first.items():
        values = chopped(ramp, k) if group in CHOPPED else ramp
        shares[group] = spectral_variance(frequency, density, values, scale, clock) / vref ** 2
    if second is not None:
        groups = second if isinstance(second, dict) else {"input": second}
        step = vref / CINT1_UNITS
        for group, (frequency, density) in groups.items():
            shares[f"integ2_{group}"] = spectral_variance(frequency, density, [1] * n, scale, clock) / step ** 2
    return math.sqrt(sum(shares.values())), {group: math.sqrt(value) for group, value in shares.items()}


def merged_shares(shares):
    """rms of D/W by datasheet group, both integrators' paths summed in power."""
    merged = {}
    for name, value in shares.items():
        group = name[len("integ2_"):] if name.startswith("integ2_") else name
        if group not in SHARES:
            raise ResolutionError(f"noise share {name} belongs to no datasheet group")
        merged[SHARES[group]] = merged.get(SHARES[group], 0.0) + value * value
    return {group: math.sqrt(value) for group, value in merged.items()}


# NOISE OF THE MODEL
def model_terms(first_mu, second_mu, vref):
    """The model's three noise terms from the rms of D/W at N = 128 and 512.

    first_mu and second_mu map N to the rms of D/W from integ1's and integ2's sampled
    charges. Integ1's is split into a white term a sample and a term held over a
    conversion, so that both lengths give their estimate. Integ2's is taken as white.
    """
    short, long = MODEL_LENGTHS
    gains = {n: white_gain(weights(n), full_scale(n)) for n in MODEL_LENGTHS}
    for name, table in (("integ1", first_mu), ("integ2", second_mu)):
        missing = [n for n in MODEL_LENGTHS if n not in table]
        if missing:
            raise ResolutionError(f"no {name} noise at N = {missing[0]}")
        if any(not math.isfinite(table[n]) or table[n] < 0.0 for n in MODEL_LENGTHS):
            raise ResolutionError(f"{name} noise must be finite and not negative")
    white = (first_mu[short] ** 2 - first_mu[long] ** 2) / (gains[short] ** 2 - gains[long] ** 2)
    held = first_mu[long] ** 2 - white * gains[long] ** 2
    if white < 0.0 or held < 0.0:
        raise ResolutionError(f"integ1's noise of {first_mu[short]:.4g} at N = {short} and "
                              f"{first_mu[long]:.4g} at N = {long} fits no white and held terms")
    step = vref / CINT1_UNITS
    return {"noise_sample_v": vref * math.sqrt(white),
            "noise_hold_v": vref * math.sqrt(held),
            "noise_integ2_v": step * second_mu[long] * full_scale(long) / math.sqrt(long)}


def ktc_sample_noise(capacitance, temp_c, units=ARRAY_UNITS):
    """kT/C of both halves of the array in both phases, in volts on one unit."""
    return math.sqrt(2 * 2 * units * BOLTZMANN * (temp_c + 273.15) / capacitance)


# NGSPICE OUTPUT
def parse_printed(text):
    values = {}
    for line in text.splitlines():
        match = _PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def read_raw(path):
    """Vectors of a real binary ngspice raw file as {name: [values]}."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    index = data.find(marker)
    if index < 0:
        raise ResolutionError(f"{path}: no binary data section")
    fields = {}
    names = []
    in_variables = False
    for line in data[:index].decode("ascii", errors="replace").splitlines():
        if in_variables:
            parts = line.split()
            if len(parts) < 2 or parts[0] != str(len(names)):
                raise ResolutionError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        else:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise ResolutionError(f"{path}: the header lacks the variable or point count") from error
    if fields.get("Flags") != "real" or count != len(names) or count < 2 or points < 2:
        raise ResolutionError(f"{path}: expected {count} real variables and points, found {len(names)}")
    body = data[index + len(marker):]
    if len(body) != 8 * count * points:
        raise ResolutionError(f"{path}: {len(body)} bytes of data for {count} x {points} values")
    flat = struct.unpack(f"<{count * points}d", body)
    return {name: list(flat[position::count]) for position, name in enumerate(names)}


def device_totals(vectors):
    """Each device's own density, without its generators and without ngspice's total.

    ngspice names a MOSFET's generators onoise.m.DEVICE.GEN and those of other devices
    onoise_DEVICE_GEN, so a name that is another name plus one field is a generator.
    """
    names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}

    def extends(name, separator):
        head, found, _ = name.rpartition(separator)
        return bool(found) and head in names

    return {name[len("onoise") + 1:]: vectors[name] for name in names
            if not extends(name, ".") and not extends(name, "_")}


def group_of(device):
    instance = device[2:] if re.match(r"^[a-z]\.", device) else device
    for group, prefix in GROUPS:
        if instance.startswith(prefix):
            return group
    return "other"


def grouped_spectra(vectors, tolerance=0.02):
    """Densities summed in power by group. Together they must give ngspice's total."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise ResolutionError("a noise spectrum lacks frequency or onoise_spectrum")
    frequency = vectors["frequency"]
    totals = device_totals(vectors)
    if not totals:
        raise ResolutionError("the noise run gave no density by device")
    power = {}
    for device, density in totals.items():
        group = power.setdefault(group_of(device), [0.0] * len(frequency))
        for index, value in enumerate(density):
            group[index] += value * value
    for index, value in enumerate(vectors["onoise_spectrum"]):
        summed = math.sqrt(sum(group[index] for group in power.values()))
        if not abs(summed - value) <= tolerance * value + 1e-30:
            raise ResolutionError(f"the devices add up to {summed:.4g} against a total of {value:.4g} "
                                  f"at {frequency[index]:.4g} Hz")
    return frequency, {group: [math.sqrt(value) for value in values] for group, values in power.items()}


def mix(*weighted):
    """Sum in power of grouped densities, each scaled in power by its weight."""
    groups = {}
    for weight, spectra in weighted:
        for group, density in spectra.items():
            target = groups.setdefault(group, [0.0] * len(density))
            for index, value in enumerate(density):
                target[index] += weight * value * value
    return {group: [math.sqrt(value) for value in values] for group, values in groups.items()}


# DECK
DECK = """\
* SUPPLY AND TRIM
vdd vdda 0 {{vdd}}
vt4 t4s 0 {{vdd*(floor(code/16) - 2*floor(code/32))}}
vt3 t3s 0 {{vdd*(floor(code/8) - 2*floor(code/16))}}
vt2 t2s 0 {{vdd*(floor(code/4) - 2*floor(code/8))}}
vt1 t1s 0 {{vdd*(floor(code/2) - 2*floor(code/4))}}
vt0 t0s 0 {{vdd*(code - 2*floor(code/2))}}
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

* BIAS AND FRONT END
xbias vdda 0 trim4 trim3 trim2 trim1 trim0 vbpf vbcf ib1 ib2 vcmi vcmo bias
xfe vdda 0 vbpf vbcf vbe1 vbe2 frontend

* PHASES, HELD STATIC
* c2 = 1 holds phase 2 (integ1 integrates, integ2 samples U1), 0 holds phase 1. In phase 1 the
* P half's delta-VBE bank and VBE unit sit on VBE1, the N half's bank on VBE2 and its unit on
* VSSA. sel is the selection in phase 2: 0 exchanges the banks' nodes, 1 the units'. Each
* control reaches the switches through 1 kOhm like a driver.
vc2 c2 0 {c2}
vsel sel 0 0
ep2 p2s 0 value={{vdd*v(c2)}}
ep1 p1s 0 value={{vdd*(1 - v(c2))}}
rp2 p2s p2 1k
rp2b p1s p2b 1k
rp1 p1s p1 1k
rp1b p2s p1b 1k
rp2e p2s p2e 1k
rp2eb p1s p2eb 1k
rp1e p1s p1e 1k
rp1eb p2s p1eb 1k
ee4 e4s 0 value={{vdd*v(c2)*(1 - v(sel))}}
ee3 e3s 0 value={{vdd*(1 - v(c2)*(1 - v(sel)))}}
re4 e4s e4 1k
re4b e3s e4b 1k
re3 e3s e3 1k
re3b e4s e3b 1k
ee8 e8s 0 value={{vdd*v(c2)*v(sel)}}
ee6 e6s 0 value={{vdd*(1 - v(c2)*v(sel))}}
re5 e8s e5 1k
re6 e6s e6 1k
re6b e8s e6b 1k
re7 e6s e7 1k
re8 e8s e8 1k
re8b e6s e8b 1k
vhi hi 0 {{vdd}}
rch 0 chop 1k
rchb hi chopb 1k
rrst 0 rst 1k
rrstb hi rstb 1k
rck 0 cmpclk 1k

* INTEGRATORS AND COMPARATOR
xint1 vdda 0 vbe1 vbe2 vcmi vcmo ib1 u1p u1n
+ p1 p1b p2 p2b p1e p1eb p2e p2eb e3 e3b e4 e4b e5 e6 e6b e7 e8 e8b
+ chop chopb rst rstb integ1
xint2 vdda 0 vcmi vcmo ib2 u1p u1n u2p u2n
+ p1 p1b p2 p2b p1e p1eb p2e p2eb rst rstb integ2
xcmp cmpclk u1p u1n u2p u2n y vdda 0 comparator

* DC SERVOS
* The virtual grounds and the CMFB nodes hold only charge. Each gets its DC level through
* 1e12 H, a short for the operating point and open above a few hundred mHz, because an
* inductor is silent where a large resistor would add its current noise at low frequency.
es1p s1p 0 value={{v(vcmi) - 0.5*(v(u1p) - v(u1n))}}
es1n s1n 0 value={{v(vcmi) + 0.5*(v(u1p) - v(u1n))}}
ls1p s1p xint1.inp 1e12
ls1n s1n xint1.inn 1e12
ec1 c1s 0 value={{v(xint1.xota.bn) + 0.5*(v(u1p) + v(u1n)) - v(vcmo)}}
lc1 c1s xint1.xota.cmc 1e12
es2p s2p 0 value={{v(vcmi) - 0.5*(v(u2p) - v(u2n))}}
es2n s2n 0 value={{v(vcmi) + 0.5*(v(u2p) - v(u2n))}}
ls2p s2p xint2.inp 1e12
ls2n s2n xint2.inn 1e12
ec2 c2s 0 value={{v(xint2.xota.bn) + 0.5*(v(u2p) + v(u2n)) - v(vcmo)}}
lc2 c2s xint2.xota.cmc 1e12

* SAMPLED CHARGES
* ngspice has no periodic noise analysis and its devices are silent in transient, so each
* phase is held static and the .noise density of the charge across the sampling capacitors
* is taken as the noise sampled when that phase ends. The result is an estimate.
* qd is integ1's differential charge in volts on one unit, q2 is integ2's in volts on its
* sampling unit, which refers it to U1.
eqd qd 0 value={{{alpha}*(v(xint1.topp) - v(xint1.bpd) - v(xint1.topn) + v(xint1.bnd)) + v(xint1.topp) - v(xint1.bpv) - v(xint1.topn) + v(xint1.bnv)}}
eq2 q2 0 value={{v(xint2.topp) - v(xint2.botp) - v(xint2.topn) + v(xint2.botn)}}
vnin nin 0 dc 0 ac 1

* NOISE OF THE POLY RESISTORS
* res_xhigh_po's body is a behavioural resistor and makes no noise. Each body gets a resistor
* of its own value in parallel with a noiseless conductance of minus that value, so the
* operating point stays and the thermal noise is added. The values are set after the first op.
{poly_noise}
* UNIT CAPACITANCES
vcu cu 0 dc 0 ac 1
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
vc2u c2u 0 dc 0 ac 1
xc2u c2u 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* .noise is wrong under KLU
.options sparse
"""

OP_CONTROL = """\
.control
alterparam xhigh_temp = $temp
reset
op
print all > op_phase{phase}.txt
echo "resolution_deck_done"
.endc
.end
"""

PHASE1_CONTROL = """\
.control
set filetype=binary
alterparam xhigh_temp = $temp
reset
op
let vbe1_v = v(vbe1)
let dvbe_mv = 1000*(v(vbe2) - v(vbe1))
let u1_p1_mv = 1000*(v(u1p) - v(u1n))
let u2_p1_mv = 1000*(v(u2p) - v(u2n))
print vbe1_v dvbe_mv u1_p1_mv u2_p1_mv
{poly_alter}
ac lin 1 1e6 1e6
let cu_ff = 1e15*abs(imag(i(vcu)))/(2*pi*1e6)
let cs2_ff = 1e15*abs(imag(i(vc2u)))/(2*pi*1e6)
print cu_ff cs2_ff
noise v(qd) vnin dec {points} {low} {high} 1
setplot noise1
write p1_qd.raw
noise v(q2) vnin dec {points} {low} {high} 1
setplot noise3
write p1_q2.raw
echo "resolution_deck_done"
.endc
.end
"""

PHASE2_CONTROL = """\
.control
set filetype=binary
alterparam xhigh_temp = $temp
reset
op
let u1_p2_mv = 1000*(v(u1p) - v(u1n))
let u2_p2_mv = 1000*(v(u2p) - v(u2n))
print u1_p2_mv u2_p2_mv
{poly_alter}
noise v(qd) vnin dec {points} {low} {high} 1
setplot noise1
write p2s0_qd.raw
noise v(q2) vnin dec {points} {low} {high} 1
setplot noise3
write p2_q2.raw
alter @vsel[dc] = 1
noise v(qd) vnin dec {points} {low} {high} 1
setplot noise5
write p2s1_qd.raw
echo "resolution_deck_done"
.endc
.end
"""

REQUIRED = ("vbe1_v", "dvbe_mv", "cu_ff", "cs2_ff", "u1_p1_mv", "u1_p2_mv", "u2_p1_mv", "u2_p2_mv")


def poly_lines():
    elements = []
    alters = []
    for name in POLY_RESISTORS:
        t1, t2 = f"xbias.{name}.t1", f"xbias.{name}.t2"
        elements.append(f"rnz{name} {t1} {t2} 1e6")
        elements.append(f"gnz{name} {t1} {t2} {t1} {t2} -1e-6")
        alters.append(f"let rbody = abs(v({t1}) - v({t2}))/abs(@r.xbias.{name}.rend1[i])")
        alters.append(f"let {name}_kohm = rbody/1000")
        alters.append(f"print {name}_kohm")
        alters.append(f"alter @rnz{name}[resistance] = rbody")
        alters.append(f"alter @gnz{name}[gain] = -1/rbody")
    return "\n".join(elements) + "\n", "\n".join(alters) + "\n"


def deck_text(header, netlist, control, nodesets=None, phase=1, code=16):
    elements, alters = poly_lines()
    lines = [
        "Resolution: noise of the integrators from .noise",
        f".include {header}",
        f".include {netlist}",
    ]
    lines += [f".include {ROOT / path}" for path in SUBCIRCUITS]
    lines += [".param xhigh_temp = 27", f".param code = {code}", ""]
    body = DECK.format(alpha=ARRAY_ALPHA, poly_noise=elements, c2=phase - 1)
    if nodesets:
        body += "".join(f".nodeset v({node}) = {value!r}\n" for node, value in sorted(nodesets.items()))
    body += control.format(poly_alter=alters, phase=phase, points=POINTS_PER_DECADE,
                           low=f"{FREQUENCY_LOW:g}", high=f"{FREQUENCY_HIGH:g}")
    return "\n".join(lines) + "\n" + body


def run_ngspice(workdir, name, deck, outputs):
    (workdir / ".spiceinit").write_text(blocks.SPICEINIT)
    (workdir / f"{name}.sp").write_text(deck)
    for output in outputs:
        if (workdir / output).exists():
            (workdir / output).unlink()
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(workdir))
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise ResolutionError(f"ngspice did not finish {name}.sp: {error}") from error
    text = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise ResolutionError(f"ngspice exited with {result.returncode}; see {workdir / name}.log")
    check_log(text)
    missing = [output for output in outputs if not (workdir / output).is_file()]
    if missing:
        raise ResolutionError(f"ngspice wrote no {', '.join(missing)}")
    return text


def check_log(text):
    for line in text.splitlines():
        if re.search(r"\berror\b|\bfatal\b|timestep too small", line, re.IGNORECASE):
            raise ResolutionError(f"ngspice reported: {line.strip()}")
    if "resolution_deck_done" not in text:
        raise ResolutionError("ngspice stopped before the end of the deck")


def parse_nodes(text):
    """Node voltages from 'print all', for the .nodeset of the noise run."""
    nodes = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or "#" in name or name.startswith("@"):
            continue
        try:
            number = float(value)
        except ValueError as error:
            raise ResolutionError(f"garbled node voltage {line.strip()!r}") from error
        if not math.isfinite(number):
            raise ResolutionError(f"node {name} has no finite voltage")
        nodes[name] = number
    if len(nodes) < 20:
        raise ResolutionError(f"the operating point gave only {len(nodes)} node voltages")
    return nodes


def operating_values(text):
    values = parse_printed(text)
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise ResolutionError(f"the log lacks {', '.join(missing)}")
    if not (0.3 < values["vbe1_v"] < 1.0 and 20.0 < values["dvbe_mv"] < 80.0):
        raise ResolutionError(f"implausible front end: VBE1 {values['vbe1_v']} V, delta-VBE {values['dvbe_mv']} mV")
    if not (150.0 < values["cu_ff"] < 250.0 and 150.0 < values["cs2_ff"] < 350.0):
        raise ResolutionError(f"implausible unit capacitances {values['cu_ff']} fF and {values['cs2_ff']} fF")
    for name in ("u1_p1_mv", "u1_p2_mv", "u2_p1_mv", "u2_p2_mv"):
        if abs(values[name]) > 50.0:
            raise ResolutionError(f"the servos left {name} = {values[name]} mV")
    return values


def load_spectra(workdir, mu):
    frequency, phase1 = grouped_spectra(read_raw(workdir / "p1_qd.raw"))
    spectra = {}
    for name in ("p2s0_qd.raw", "p2s1_qd.raw"):
        other, spectra[name] = grouped_spectra(read_raw(workdir / name))
        if other != frequency:
            raise ResolutionError(f"{name} uses other frequencies than p1_qd.raw")

    # The two selections are mixed in power, as if s were random with mean mu. For noise
    # slower than a conversion they add in amplitude instead, so there this is an upper bound.
    first = mix((1.0, phase1), (1.0 - mu, spectra["p2s0_qd.raw"]), (mu, spectra["p2s1_qd.raw"]))

    phases = []
    for name in ("p1_q2.raw", "p2_q2.raw"):
        other, groups = grouped_spectra(read_raw(workdir / name))
        if other != frequency:
            raise ResolutionError(f"{name} uses other frequencies than p1_qd.raw")
        phases.append(groups)
    second = mix((1.0, phases[0]), (1.0, phases[1]))
    return frequency, first, second


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"resolution: the sign-off environment is incomplete: {error}", file=sys.stderr)
        return 2

    try:
        # Phase 1's operating point needs gmin and source stepping. Its node voltages start
        # phase 2's, and each phase's node voltages then start all operating points of its
        # noise run, which converge at once.
        nodes = {0: None}
        for phase in (1, 2):
            deck = deck_text(header, netlist, OP_CONTROL, nodes[phase - 1], phase)
            run_ngspice(workdir, f"resolution_op{phase}", deck, [f"op_phase{phase}.txt"])
            nodes[phase] = parse_nodes((workdir / f"op_phase{phase}.txt").read_text())
        text = ""
        for phase, control, outputs in ((1, PHASE1_CONTROL, ["p1_qd.raw", "p1_q2.raw"]),
                                        (2, PHASE2_CONTROL, ["p2s0_qd.raw", "p2_q2.raw", "p2s1_qd.raw"])):
            deck = deck_text(header, netlist, control, nodes[phase], phase)
            text += run_ngspice(workdir, f"resolution_phase{phase}", deck, outputs)
        values = operating_values(text)
        vref = reference_voltage(values["vbe1_v"], values["dvbe_mv"] / 1000)
        mu = ARRAY_ALPHA * values["dvbe_mv"] / 1000 / (vref / STEPPING_HALVES)
        frequency, first, second = load_spectra(workdir, mu)
        first_spectra = {group: (frequency, density) for group, density in first.items()}
        second_spectra = {group: (frequency, density) for group, density in second.items()}
        rms, shares = noise_mu(first_spectra, second_spectra, vref)
        first_mu, second_mu, total_mu = {}, {}, {}
        for n in MODEL_LENGTHS:
            first_mu[n], _ = noise_mu(first_spectra, None, vref, n=n)
            second_mu[n], _ = noise_mu({}, second_spectra, vref, n=n)
            total_mu[n] = math.hypot(first_mu[n], second_mu[n])
        terms = model_terms(first_mu, second_mu, vref)
    except (ResolutionError, OSError) as error:
        print(f"resolution: {error}", file=sys.stderr)
        return 1

    # FIGURES
    # An estimate from .noise of static phases, see SAMPLED CHARGES in the deck
    a = measure.slope_c(mu)
    gain = white_gain(weights(SAMPLES), full_scale(SAMPLES))
    powers = {group: band_power(frequency, density, frequency[0], frequency[-1]) for group, density in first.items()}
    sample = math.sqrt(sum(powers.values()))
    ktc = ktc_sample_noise(values["cu_ff"] * 1e-15, temp_c)
    print(f"vref_v = {vref:.6f}")
    print(f"sample_noise_uv = {sample * 1e6:.2f}")
    print(f"ktc_noise_uv = {ktc * 1e6:.2f}")
    for group in sorted(powers):
        print(f"sample_{group}_uv = {math.sqrt(powers[group]) * 1e6:.2f}")
    for group, value in sorted(merged_shares(shares).items()):
        print(f"{group}_noise_c = {a * value:.6f}")
    print(f"integ2_path_noise_c = {a * second_mu[SAMPLES]:.6f}")
    print(f"white_noise_c = {a * gain * sample / vref:.6f}")
    print(f"ktc_noise_c = {a * gain * ktc / vref:.6f}")
    print(f"noise_c = {a * rms:.6f}")

    # Noise of one conversion at each length, and the model's terms that give it
    for n in MODEL_LENGTHS:
        print(f"noise_{n}_lsb = {total_mu[n] * full_scale(n):.6f}")
    for name, value in terms.items():
        print(f"model_{name} = {value:.6e}")
    return 0


# NOISE FILE OF THE MODEL
NOISE_FILE = ROOT / "tsense" / "noise.py"
NOISE_COMMAND = "make noise"
NOISE_FIGURES = tuple(f"noise_{n}_lsb" for n in MODEL_LENGTHS)
CORNER_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


def corner_noise(text):
    """The model's terms and the conversion noise from one resolution log."""
    try:
        figures = measure.parse_figures(text)
        noise = {name: measure.figure(figures, f"model_{name}") for name in MODEL_TERMS}
        noise.update({name: measure.figure(figures, name) for name in NOISE_FIGURES})
    except ValueError as error:
        raise ResolutionError(str(error)) from None
    if any(value < 0.0 for value in noise.values()) or not all(noise[name] > 0.0 for name in NOISE_FIGURES):
        raise ResolutionError("negative noise, or a conversion without noise, in the resolution log")
    return noise


def noise_text(corners, run_note):
    lines = [f"# Generated by `{NOISE_COMMAND}` (python3 -m tsense.resolution write); do not edit.",
             f"# {run_note}",
             "# Terms in volts, input-referred as the real-number model takes them, and the rms of one",
             "# conversion in LSB at each length.",
             "NOISE = {"]
    for corner, noise in corners.items():
        lines.append(f"    {corner!r}: {{")
        lines += [f"        {name!r}: {value:.6e}," for name, value in noise.items()]
        lines.append("    },")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_noise(arguments, output=NOISE_FILE):
    """arguments: CORNER=LOG for each corner, from runs of this bench."""
    corners = {}
    for argument in arguments:
        corner, equals, path = argument.partition("=")
        if not equals or not CORNER_NAME.match(corner) or not path:
            raise ResolutionError(f"expected CORNER=LOG, got {argument!r}")
        if corner in corners:
            raise ResolutionError(f"corner {corner} given twice")
        try:
            text = measure.read_log(path)
        except ValueError as error:
            raise ResolutionError(str(error)) from None
        corners[corner] = corner_noise(text)
    if not corners:
        raise ResolutionError("no corner given")
    note = ("Resolution bench (estimate from .noise of the schematic blocks and extracted front end) "
            f"at {', '.join(corners)}.")
    Path(output).write_text(noise_text(corners, note))
    return corners


def command(argv):
    if len(argv) > 1 and argv[1] == "write":
        try:
            write_noise(argv[2:])
        except ResolutionError as error:
            print(f"resolution write: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) > 1:
        print("usage: python3 -m tsense.resolution [write CORNER=LOG ...]", file=sys.stderr)
        return 2
    return main()


if __name__ == "__main__":
    sys.exit(command(sys.argv))
