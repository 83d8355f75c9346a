"""A committed report's figures against this run's, to the digits the report prints.

A report prints each figure rounded. The same code on the same inputs prints the same text
(ngspice with one thread, the flow with a fixed seed: the chip's routed DEF is the same
bytes with 2 and with 4 flow threads), so a figure this run prints differently, by more than
half a unit of the committed figure's last digit, is stale or wrongly computed.
"""
import re

# a figure stands alone: the digits of a name (sg13g2, keep_div0, x1) are part of its words
NUMBER = re.compile(r"(?<![\w.])-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?(?![\w.])")


def unit(text: str) -> float:
    """One unit of the last printed digit: '36.7' -> 0.1, '0.2614' -> 0.0001, '668' -> 1."""
    mantissa, _, exp = text.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return 10.0 ** (-decimals + (int(exp) if exp else 0))


def same(committed: str, fresh: str) -> bool:
    """fresh is committed to committed's printed digits."""
    return abs(float(committed) - float(fresh)) <= 0.5 * unit(committed) * (1 + 1e-9)


def line_differences(committed: str, fresh: str, ignore=None) -> list:
    """Every line where fresh differs from committed: in its words, or in a figure beyond
    same(). ignore: a pattern whose matches (wall times) are blanked in both first."""
    a, b = committed.splitlines(), fresh.splitlines()
    if ignore is not None:
        a, b = [ignore.sub("<ignored>", l) for l in a], [ignore.sub("<ignored>", l) for l in b]
    out = []
    if len(a) != len(b):
        out.append(f"{len(a)} lines committed, {len(b)} in this run")
    for x, y in zip(a, b):
        if NUMBER.sub("#", x) != NUMBER.sub("#", y):
            out.append(f"committed '{x.strip()}', this run '{y.strip()}'")
            continue
        off = [(c, f) for c, f in zip(NUMBER.findall(x), NUMBER.findall(y)) if not same(c, f)]
        if off:
            out.append(f"{', '.join(f'{c} committed, {f} in this run' for c, f in off)}: '{y.strip()}'")
    return out
