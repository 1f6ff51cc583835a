"""Conversion schedule of bostra_ctrl, bit for bit, and the vectors of its logic bench."""

import argparse
import random
import sys
from dataclasses import dataclass
from fractions import Fraction

COLUMNS = 12
COLUMN_MASK = (1 << COLUMNS) - 1
OWN_COLUMN = 0x001
NEXT_NINE = 0x3fe
WAIT_CYCLES = 16
LENGTHS = {0: 256, 1: 128, 2: 16, 3: 2048}
VECTOR_FORMAT = "bostra_ctrl vectors 2"
VECTOR_FIELDS = ("clk", "rst_n", "en", "len", "bit_in",
                 "d", "v", "sel", "swap", "int_rst", "chop", "code", "done")


class VectorError(Exception):
    pass


def rotate(mask, step):
    return ((mask << step) | (mask >> (COLUMNS - step))) & COLUMN_MASK


def block_modes(bit, pointer):
    """D and V masks of the 24 blocks: bits 0 to 11 are blocks A, bits 12 to 23 blocks B."""
    own = rotate(OWN_COLUMN, pointer)
    span = rotate(NEXT_NINE, pointer)
    if bit:
        return span << COLUMNS | span, own << COLUMNS | own
    return span << COLUMNS | (~own & COLUMN_MASK), own


def steering(source, swap, sources):
    onehot = 1 << source
    return ~onehot & ((1 << sources) - 1) if swap else onehot


@dataclass(frozen=True)
class Cycle:
    index: int
    bit: int
    pointer: int
    source: int
    swap: int
    chop: int
    d: int
    v: int
    sel: int


class Controller:
    """One conversion. Each bit value keeps its own pointer, source index and swap bit."""

    def __init__(self, length: int, sources: int = 7):
        if length not in set(LENGTHS.values()):
            raise ValueError(f"conversion length {length} is not 2048, 256, 128 or 16")
        if sources < 2:
            raise ValueError("at least two unit sources are needed")
        self.length = length
        self.sources = sources
        self.index = 0
        self.pointer = [0, 0]
        self.source = [0, 0]
        self.swap = [0, 0]
        self._ones = 0

    @property
    def code(self) -> int:
        return self._ones

    @property
    def complete(self) -> bool:
        return self.index == self.length

    def cycle(self, bit: int) -> Cycle:
        if self.complete:
            raise RuntimeError(f"the conversion of {self.length} cycles is complete")
        if bit not in (0, 1):
            raise ValueError(f"bit {bit!r} is neither 0 nor 1")

        # cycle 0 runs bit 0 whatever the comparator says
        index = self.index
        bit = int(bit) if index else 0
        pointer = self.pointer[bit]
        source = self.source[bit]
        swap = self.swap[bit]
        d, v = block_modes(bit, pointer)
        cycle = Cycle(index=index, bit=bit, pointer=pointer, source=source, swap=swap,
                      chop=int(index >= self.length // 2), d=d, v=v,
                      sel=steering(source, swap, self.sources))

        self.pointer[bit] = (pointer + 1) % COLUMNS
        self.source[bit] = (source + 1) % self.sources
        self.swap[bit] = 1 - swap
        self._ones += bit
        self.index += 1
        return cycle


def convert(bits, length, sources=7):
    controller = Controller(length, sources)
    cycles = [controller.cycle(bit) for bit in bits]
    return cycles, controller.code


@dataclass(frozen=True)
class Outputs:
    d: int
    v: int
    sel: int
    swap: int
    int_rst: int
    chop: int
    code: int
    done: int


class ControlLogic:
    """bostra_ctrl at the edges of clk: inputs between edges, outputs after each change."""

    def __init__(self, sources: int = 7):
        self.sources = sources
        self.rst_n = 0
        self.en = 0
        self.len = 0
        self.bit = 0
        self.code = 0
        self._clear()

    def _clear(self):
        self.edges = 0
        self.conversion = None
        self.last = None
        self.int_rst = 1

    @property
    def cleared(self):
        return not (self.rst_n and self.en)

    @property
    def next_index(self):
        """Index of the cycle that the next falling edge starts, None while waiting or cleared."""
        if self.cleared or self.edges < WAIT_CYCLES:
            return None
        if self.conversion is None or self.conversion.complete:
            return 0
        return self.conversion.index

    def drive(self, rst_n, en, len_code, bit):
        self.rst_n, self.en, self.len, self.bit = rst_n, en, len_code, bit
        if not rst_n:
            self.code = 0
        if self.cleared:
            self._clear()

    def fall(self):
        if self.cleared:
            return
        if self.edges < WAIT_CYCLES:
            self.edges += 1
            return
        if self.conversion is None or self.conversion.complete:
            self.conversion = Controller(LENGTHS[self.len], self.sources)
        self.last = self.conversion.cycle(self.bit)
        self.int_rst = int(self.last.index == 0)
        if self.conversion.complete:
            self.code = self.conversion.code

    def rise(self):
        if self.last is not None and self.last.index == 0:
            self.int_rst = 0

    def outputs(self):
        last = self.last
        if last is None:
            return Outputs(d=0, v=0, sel=steering(0, 0, self.sources), swap=0,
                           int_rst=self.int_rst, chop=0, code=self.code, done=0)
        return Outputs(d=last.d, v=last.v, sel=last.sel, swap=last.swap, int_rst=self.int_rst,
                       chop=last.chop, code=self.code,
                       done=int(last.index == self.conversion.length - 1))


class Stimulus:
    """Steps of the logic bench. Each step moves either clk or the other inputs, never both."""

    def __init__(self, sources=7):
        self.logic = ControlLogic(sources)
        self.clk = 1
        self.rows = []
        self._record()

    def _record(self):
        logic = self.logic
        outputs = logic.outputs()
        self.rows.append((self.clk, logic.rst_n, logic.en, logic.len, logic.bit,
                          outputs.d, outputs.v, outputs.sel, outputs.swap, outputs.int_rst,
                          outputs.chop, outputs.code, outputs.done))

    def set(self, **inputs):
        logic = self.logic
        values = {"rst_n": logic.rst_n, "en": logic.en, "len_code": logic.len, "bit": logic.bit}
        values.update(inputs)
        logic.drive(values["rst_n"], values["en"], values["len_code"], values["bit"])
        self._record()

    def fall(self):
        self.clk = 0
        self.logic.fall()
        self._record()

    def rise(self):
        self.clk = 1
        self.logic.rise()
        self._record()

    def cycle(self, **inputs):
        if inputs:
            self.set(**inputs)
        self.fall()
        self.rise()

    def wait(self, rng):
        """Clock until the next falling edge starts cycle 0, with BIT left random."""
        for _ in range(WAIT_CYCLES + 1):
            if self.logic.next_index == 0:
                return
            self.cycle(bit=rng.randrange(2))
        raise RuntimeError("the wait did not end")

    def convert(self, bits, cycles=None, next_code=None):
        """Run one conversion, or its first cycles. The len code next_code is applied at its middle cycle."""
        length = LENGTHS[self.logic.len]
        if len(bits) != length or self.logic.next_index != 0:
            raise RuntimeError("the stream does not fit the conversion ahead")
        for index, bit in enumerate(bits[:cycles]):
            if next_code is not None and index == length // 2:
                self.set(len_code=next_code)
            self.cycle(bit=bit)


def density_stream(ones, length, first=0):
    """The most even stream with the given number of ones in cycles 1 to length - 1."""
    step = Fraction(ones, length - 1)
    bits = [first]
    for index in range(1, length):
        bits.append(int(index * step) - int((index - 1) * step))
    return bits


def random_stream(rng, length):
    density = rng.random()
    return [int(rng.random() < density) for _ in range(length)]


def streams(length, rng):
    if length == 16:
        counts = list(range(16))
    else:
        counts = list(range(0, length, length // 16)) + [length - 1]
    result = [density_stream(ones, length, first=position % 2) for position, ones in enumerate(counts)]
    result += [random_stream(rng, length) for _ in range(3)]
    return result


def bench_rows(seed=1):
    rng = random.Random(seed)
    stimulus = Stimulus()

    # power-up in reset, then en alone low
    for _ in range(3):
        stimulus.cycle(bit=rng.randrange(2))
    stimulus.set(rst_n=1)
    for _ in range(3):
        stimulus.cycle(bit=rng.randrange(2))

    # every length, back to back, each length taken at cycle 0 only
    stimulus.set(en=1, len_code=2)
    stimulus.wait(rng)
    for length_code, following in ((2, 1), (1, 0), (0, 3), (3, 2)):
        group = streams(LENGTHS[length_code], rng)
        for position, bits in enumerate(group):
            stimulus.convert(bits, next_code=following if position == len(group) - 1 else None)

    # en falls mid-conversion, code survives
    stimulus.convert(random_stream(rng, 16), next_code=0)
    stimulus.convert(random_stream(rng, 256), cycles=100)
    stimulus.set(en=0)
    for _ in range(3):
        stimulus.cycle(bit=rng.randrange(2))
    stimulus.set(en=1)
    stimulus.wait(rng)
    stimulus.convert(density_stream(200, 256), next_code=2)

    # en falls in cycle 0, while int_rst is high, and stays low one step
    stimulus.convert(random_stream(rng, 16))
    stimulus.set(bit=1)
    stimulus.fall()
    stimulus.set(en=0)
    stimulus.set(en=1)
    stimulus.rise()
    stimulus.wait(rng)
    stimulus.convert(random_stream(rng, 16))

    # en low between two edges restarts the wait
    stimulus.convert(random_stream(rng, 16), cycles=5)
    stimulus.set(en=0)
    stimulus.set(en=1)
    stimulus.wait(rng)
    stimulus.convert(random_stream(rng, 16))

    # rst_n falls mid-conversion and clears code
    stimulus.convert(random_stream(rng, 16), cycles=9)
    stimulus.fall()
    stimulus.set(rst_n=0)
    stimulus.rise()
    for _ in range(2):
        stimulus.cycle(bit=rng.randrange(2))
    stimulus.set(rst_n=1)
    stimulus.wait(rng)
    stimulus.convert(density_stream(15, 16, first=1))
    stimulus.convert(density_stream(7, 16))
    return stimulus.rows


def checksum(rows):
    total = 0
    for row in rows:
        for value in row:
            total = (total * 31 + value) & 0xffffffff
    return total


def write_vectors(path, rows):
    with open(path, "w") as handle:
        handle.write(f"{VECTOR_FORMAT}\nrows {len(rows)}\n")
        for row in rows:
            handle.write("{:x} {:x} {:x} {:x} {:x} {:06x} {:06x} {:02x} {:x} {:x} {:x} {:03x} {:x}\n".format(*row))
        handle.write(f"end {checksum(rows):08x}\n")


def read_vectors(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise VectorError(f"{path}: {error.strerror}") from None
    if len(lines) < 3 or lines[0] != VECTOR_FORMAT:
        raise VectorError(f"{path}: not a vector file of bostra_ctrl")
    header = lines[1].split()
    if len(header) != 2 or header[0] != "rows" or not header[1].isdigit():
        raise VectorError(f"{path}: no row count")
    count = int(header[1])
    if len(lines) != count + 3:
        raise VectorError(f"{path}: {len(lines) - 3} rows where the header gives {count}")
    rows = []
    for number, line in enumerate(lines[2:-1], start=3):
        fields = line.split()
        try:
            row = tuple(int(field, 16) for field in fields)
        except ValueError:
            row = ()
        if len(row) != len(VECTOR_FIELDS):
            raise VectorError(f"{path}:{number}: unreadable row")
        rows.append(row)
    if lines[-1] != f"end {checksum(rows):08x}":
        raise VectorError(f"{path}: the checksum does not match")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bostra.schedule")
    commands = parser.add_subparsers(dest="command", required=True)
    vectors = commands.add_parser("vectors", help="write the vectors of the logic bench")
    vectors.add_argument("path")
    vectors.add_argument("--seed", type=int, default=1)
    show = commands.add_parser("show", help="print the schedule of one conversion")
    show.add_argument("--length", type=int, default=16)
    show.add_argument("--ones", type=int)
    args = parser.parse_args(argv)

    if args.command == "vectors":
        rows = bench_rows(args.seed)
        write_vectors(args.path, rows)
        print(f"rows = {len(rows)}")
        return 0

    ones = args.ones if args.ones is not None else (args.length - 1) // 2
    cycles, code = convert(density_stream(ones, args.length), args.length)
    print("cycle bit pointer source swap chop d      v      sel")
    for cycle in cycles:
        print(f"{cycle.index:5} {cycle.bit:3} {cycle.pointer:7} {cycle.source:6} {cycle.swap:4} "
              f"{cycle.chop:4} {cycle.d:06x} {cycle.v:06x} {cycle.sel:02x}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
