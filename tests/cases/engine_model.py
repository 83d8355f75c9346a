"""A reference model of cr_engine written from its header comment (flow/bigblock/cr_engine.v),
not from its logic, and the directed command list the bench sends (tests/cases/cr_engine_tb.v)."""
import random

M32 = 0xFFFFFFFF
OPS = {"NOP": 0, "LOAD": 1, "READ": 2, "SETS": 3, "RACC": 4, "CACC": 5,
       "ADD": 8, "SUB": 9, "XOR": 10, "ADDS": 11, "ROL": 12, "ARX": 13, "ADDT": 14, "MUL": 15}
N = 16


def rotl(w: int, n: int) -> int:
    n %= 32
    return ((w << n) | (w >> (32 - n))) & M32 if n else w


def header(op: str, v: int = 0, k: int = 0, idx: int = 0) -> int:
    return (OPS[op] << 28) | (v << 27) | (k << 25) | (idx << 16)


def le_bytes(word: int) -> list:
    return [(word >> (8 * b)) & 0xFF for b in range(4)]


class Engine:
    def __init__(self):
        self.vec = [[0] * N, [0] * N]          # X, Y
        self.s = 0
        self.acc = 0
        self.out = []

    def command(self, op: str, v: int = 0, k: int = 0, idx: int = 0, data: int = None):
        X, Y = self.vec
        if op == "LOAD":
            self.vec[v][idx] = data
        elif op == "SETS":
            self.s = data
        elif op == "READ":
            self.out.append(self.vec[v][idx])
        elif op == "RACC":
            self.out.append(self.acc)
        elif op == "CACC":
            self.acc = 0
        elif OPS[op] >= 8:
            dst = self.vec[v]
            for i in range(N):                  # in order; an X element already passed is new
                x, y, t = X[i], Y[i], X[(i + 2 ** k) % N]
                r = {"ADD": lambda: x + y, "SUB": lambda: x - y, "XOR": lambda: x ^ y,
                     "ADDS": lambda: x + self.s, "ROL": lambda: rotl(x, y & 31),
                     "ARX": lambda: rotl((x + y) & M32, self.s & 31) ^ t, "ADDT": lambda: x + t,
                     "MUL": lambda: (x & 0xFF) * (y & 0xFF)}[op]() & M32
                if op == "MUL":
                    self.acc = (self.acc + r) & M32
                dst[i] = r

    def stream(self, cmds) -> list:
        """The bytes of a command list, least significant first."""
        out = []
        for c in cmds:
            op, v, k, idx, data = (list(c) + [0, 0, 0, None])[:5] if isinstance(c, tuple) else (c, 0, 0, 0, None)
            out += le_bytes(header(op, v, k, idx))
            if op in ("LOAD", "SETS"):
                out += le_bytes(data)
        return out


def directed(seed: int = 7):
    """(command list, bytes to send, words expected back): both vectors loaded, every vector
    operation into X and into Y with each tap distance used, every element read back, the
    accumulator read, cleared and read again."""
    rnd = random.Random(seed)
    cmds = []
    for v in (0, 1):
        for i in range(N):
            cmds.append(("LOAD", v, 0, i, rnd.getrandbits(32)))
    cmds.append(("SETS", 0, 0, 0, rnd.getrandbits(32)))

    def read_all():
        return [("READ", v, 0, i) for v in (0, 1) for i in range(N)]

    plan = [("ADD", 0, 0), ("SUB", 1, 1), ("XOR", 0, 2), ("ADDS", 1, 3), ("ROL", 0, 1),
            ("ARX", 0, 0), ("ARX", 1, 3), ("ADDT", 0, 2), ("ADDT", 1, 0), ("MUL", 1, 0), ("MUL", 0, 2)]
    cmds += read_all()
    for op, v, k in plan:
        cmds.append((op, v, k, 0))
        cmds += read_all() if op in ("ARX", "MUL", "ADDT") else [("READ", v, 0, i) for i in range(N)]
    cmds += [("RACC",), ("CACC",), ("RACC",), ("NOP",), ("SETS", 0, 0, 0, 5), ("ARX", 1, 1, 0)]
    cmds += read_all()
    e = Engine()
    for c in cmds:
        e.command(*c)
    return cmds, e.stream(cmds), e.out
