import argparse
import sys

from tsense import loop

VREF = 1.2  # VBE + alpha*dVBE
VBE_TEST = 0.7
DEFAULT_K = {128: 38, 512: 150}


def normal_worst(n, steps):
    w = loop.full_scale(n)
    worst = 0.0
    worst_mu = None
    for index in range(steps + 1):
        mu = 0.35 + 0.25 * index / steps
        result = loop.run_mu(mu, n=n, k=DEFAULT_K[n], vref=VREF)
        error = abs(result.d - mu * w)
        if error > worst:
            worst, worst_mu = error, mu
    return worst, worst_mu


def test_worst(n, steps, span_lsb=10.0):
    """Test mode with an unchopped input offset that moves the ideal code by up to span_lsb."""
    w = loop.full_scale(n)
    worst = 0.0
    worst_shift = None
    for index in range(steps + 1):
        shift = -span_lsb + 2.0 * span_lsb * index / steps
        vin = 2.0 * VBE_TEST * shift / w
        result = loop.run(VBE_TEST, 0.0, n=n, k=DEFAULT_K[n], test=True, vin=vin)
        error = abs(result.d - (w / 2 + shift))
        if error > worst:
            worst, worst_shift = error, shift
    return worst, worst_shift


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tsense.sweep")
    parser.add_argument("--steps", type=int, default=2000, help="steps over each range")
    parser.add_argument("--lengths", type=int, nargs="+", default=[128, 512])
    args = parser.parse_args(argv)
    if not 1 <= args.steps <= 100000:
        parser.error("--steps must lie in 1..100000")

    print("Largest |D - mu*W| of the ideal loop (model, no offsets or noise)")
    print()
    print("| N | normal mode, mu 0.35 to 0.60 (LSB) | at mu | test mode, W/2 +/- 10 LSB (LSB) | at shift (LSB) |")
    print("|---|---|---|---|---|")
    for n in args.lengths:
        normal, mu = normal_worst(n, args.steps)
        test, shift = test_worst(n, args.steps)
        print(f"| {n} | {normal:.3f} | {mu:.5f} | {test:.3f} | {shift:+.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
