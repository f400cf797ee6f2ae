from dataclasses import dataclass

IDLE, CLEAR, SAMPLE = "idle", "clear", "sample"
OUTPUTS = ("d", "done", "kerr", "s", "chop", "rsti", "testq", "vbe_p1", "vbe_n1", "vbe_p2", "vbe_n2")


@dataclass
class Inputs:
    rst_n: int = 1
    start: int = 0
    nsel: int = 0
    k: int = 38
    test: int = 0
    y: int = 0  # decision latched at this cycle's rising edge


def unit_swap(sample):
    """Test-mode phase-1 node of both VBE units in a sample (1 = VBE1): 0, 1, 1, 0 repeated."""
    index = sample - 1
    return (index & 1) ^ ((index >> 1) & 1)


class Controller:
    """Cycle model of rtl/tsense_ctrl.sv, stepped edge by edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.state = IDLE
        self.start_last = 1
        self.count = 0
        self.length = 128
        self.chop_at = 1
        self.acc1 = 0
        self.acc2 = 0
        self.d = 0
        self.done = 0
        self.kerr = 0
        self.s = 0
        self.chop = 0
        self.rsti = 1
        self.testq = 0
        self.vbe_p1 = 0
        self.vbe_n1 = 0
        self.vbe_p2 = 0
        self.vbe_n2 = 0

    def outputs(self):
        return tuple(getattr(self, name) for name in OUTPUTS)

    def sample_number(self):
        """Sample in progress (1..N), or 0 outside samples."""
        return self.count if self.state == SAMPLE else 0

    def rise(self, start, nsel, k, test):
        start_rise = start and not self.start_last
        self.start_last = 1 if start else 0
        self.done = 0

        if self.state == IDLE:
            if start_rise:
                length = 512 if nsel else 128
                self.state = CLEAR
                self.count = 0
                self.length = length
                self.testq = 1 if test else 0
                self.acc1 = 0
                self.acc2 = 0
                self.chop_at = min(max(k, 1), length - 1)
                self.kerr = 0 if 1 <= k <= length - 1 else 1

        elif self.state == CLEAR:
            self.acc1 = 0
            self.acc2 = 0
            if self.count == 1:
                self.state = SAMPLE
                self.count = 1
                self.rsti = 0
                self.vbe_p1 = 1 - self.testq
                self.vbe_n1 = 0
            else:
                self.count += 1

        else:
            self.acc1 += self.s
            self.acc2 += self.acc1
            if self.count == self.length:
                self.state = IDLE
                self.count = 0
                self.d = self.acc2
                self.done = 1
                self.chop = 0
                self.rsti = 1
                self.vbe_p1 = 0
                self.vbe_n1 = 0
            else:
                swap = unit_swap(self.count + 1)
                self.count += 1
                self.chop = 1 if self.count > self.chop_at else 0
                self.vbe_p1 = 1 if not self.testq else swap
                self.vbe_n1 = self.testq & swap

    def fall(self, y):
        if self.state == SAMPLE and self.count != 1:
            self.s = 1 if y else 0
        else:
            self.s = 0
        if self.state == SAMPLE:
            self.vbe_p2 = 1 - self.s
            self.vbe_n2 = self.s
        else:
            self.vbe_p2 = 0
            self.vbe_n2 = 0


def simulate(cycles):
    """Run a list of Inputs, one a clock, and return three records a cycle.

    Each cycle's inputs are applied in the low phase before its rising edge
    (a low rst_n resets at once), y follows the rising edge, and the records
    are taken after the inputs ("A"), after the rising edge ("B") and after
    the falling edge ("C"), as benches/ctrl_tb.sv does.
    """
    controller = Controller()
    records = []
    for cycle, inputs in enumerate(cycles):
        if not inputs.rst_n:
            controller.reset()
        records.append((cycle, "A") + controller.outputs())

        if inputs.rst_n:
            controller.rise(inputs.start, inputs.nsel, inputs.k, inputs.test)
        records.append((cycle, "B") + controller.outputs())

        if inputs.rst_n:
            controller.fall(inputs.y)
        records.append((cycle, "C") + controller.outputs())
    return records


def conversion_codes(records):
    """Codes presented with done, in order."""
    return [record[2] for record in records if record[1] == "B" and record[3] == 1]
