from dataclasses import dataclass

LENGTHS = (128, 512)

C1 = 0.0625  # Cs / Cint1
A2 = 0.5  # Cs2 / Cint2
ALPHA = 14
TOP_PLATE = 0.5  # top-plate parasitic of an array half in units of Cs: 150 fF wire, about 50 fF of switches


@dataclass
class LoopResult:
    n: int
    k: int
    y: list  # decision at the end of sample n, index n - 1
    s: list  # selection applied in sample n, index n - 1
    u1: list  # U1[0..N]
    u2: list  # U2[0..N]
    d: int

    @property
    def w(self):
        return full_scale(self.n)


def full_scale(n):
    if n not in LENGTHS:
        raise ValueError(f"N must be 128 or 512, got {n!r}")
    return n * (n + 1) // 2


def mu_of(vbe, dvbe, alpha=ALPHA):
    return alpha * dvbe / (vbe + alpha * dvbe)


def inputs_for_mu(mu, vref=1.2, alpha=ALPHA):
    """Return (VBE, dVBE) that give the density mu with VBE + alpha*dVBE = vref."""
    if not 0.0 < mu < 1.0:
        raise ValueError(f"mu must lie strictly between 0 and 1, got {mu!r}")
    return (1.0 - mu) * vref, mu * vref / alpha


def double_sum(s):
    acc1 = 0
    acc2 = 0
    for bit in s:
        acc1 += bit
        acc2 += acc1
    return acc2


def run(vbe, dvbe, n=128, k=38, alpha=ALPHA, test=False, vos1=0.0, vos2=0.0,
        vcomp=0.0, vin=0.0, c1=C1, a2=A2, f1=None, top_plate=TOP_PLATE):
    """Ideal second-order CIFF loop over one conversion.

    vos1 is chopped at sample K and charges the alpha + 1 units and the top-plate
    parasitic every sample, vos2 is integrated by the second stage every sample,
    vcomp adds to the comparator input and vin is an unchopped offset in series
    with the sampled charge. In normal mode both halves step, so the charge is twice
    one half's; in test mode one VBE unit steps.
    """
    full_scale(n)
    if not 1 <= k <= n - 1:
        raise ValueError(f"K must lie in 1..{n - 1}, got {k!r}")
    if f1 is None:
        f1 = 2.0 * a2

    u1 = [0.0]
    u2 = [0.0]
    y = []
    s = [0]

    for sample in range(1, n + 1):
        sel = s[sample - 1]
        if test:
            q = (1 - 2 * sel) * vbe
        else:
            q = 2 * ((1 - sel) * alpha * dvbe - sel * vbe)
        chop_sign = 1.0 if sample <= k else -1.0

        u1_new = u1[-1] + c1 * (q + vin) + c1 * (alpha + 1 + top_plate) * vos1 * chop_sign
        u2_new = u2[-1] + a2 * u1[-1] + a2 * vos2
        u1.append(u1_new)
        u2.append(u2_new)

        decision = 1 if u2_new + f1 * u1_new + vcomp > 0.0 else 0
        y.append(decision)
        if sample < n:
            s.append(decision)

    return LoopResult(n=n, k=k, y=y, s=s, u1=u1, u2=u2, d=double_sum(s))


def run_mu(mu, n=128, k=38, vref=1.2, alpha=ALPHA, **options):
    vbe, dvbe = inputs_for_mu(mu, vref, alpha)
    return run(vbe, dvbe, n=n, k=k, alpha=alpha, **options)
