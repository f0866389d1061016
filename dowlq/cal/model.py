"""The calibration state machine of rtl/qbpf_cal.v, cycle by cycle, and a tank to drive it.

The tank oscillates at cap code c and tail code t when t reaches the threshold of c. It starts
ceil(K / (t - threshold + 1)) REF cycles after it got there, so later the nearer the tail is to the
threshold, and from then gives a fixed number of DIV edges each REF cycle at that cap code. A tail
below the threshold stops it at once. A glitch adds a number of edges in one REF cycle, as noise
can in a count window. The vectors that drive rtl/qbpf_cal.v under Icarus are
written from here: python -m dowlq.cal.model tests/cases/cal (make cal-vectors).
"""
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

WD = 5
W = 4
BACKOFF = 5
MARGIN = 2
DETECT = 16
NEVER = 16  # a threshold no tail code reaches
STEP1_QUIET = 8  # step 1 takes this tail code as quiet at cap 8 and searches the bits above it

IDLE, QUENCH, DETECT_W, STARTUP, COUNT, NEIGHBOUR = range(6)


@dataclass
class Tank:
    thresholds: list        # per cap code, 0 to 15, or NEVER
    edges: list             # DIV edges a REF cycle per cap code while oscillating
    startup: int = 2        # K of the start-up time
    quiet_from: int = -1    # a cycle from which the tank never oscillates again, or -1
    glitch_at: int = -1     # a cycle with glitch_edges more DIV edges, or -1
    glitch_edges: int = 0
    age: int = 0

    def cycle(self, cap, tail, n):
        """DIV edges in REF cycle n at these codes."""
        threshold = self.thresholds[cap]
        quiet = 0 <= self.quiet_from <= n
        above = threshold != NEVER and tail >= threshold and not quiet
        self.age = self.age + 1 if above else 0
        glitch = self.glitch_edges if n == self.glitch_at else 0
        if not above:
            return glitch
        wait = math.ceil(self.startup / (tail - threshold + 1))
        return (self.edges[cap] if self.age > wait else 0) + glitch


@dataclass
class Machine:
    """rtl/qbpf_cal.v's registers; step() is one rising edge of REF."""
    state: int = IDLE
    second: bool = False
    bit_index: int = 0
    timer: int = 0
    count_en: bool = False
    mark: int = 0
    sar: int = 0
    trial: int = 0
    count_low: int = 0
    low_known: bool = False
    count_high: int = 0
    last_kept: bool = False
    cap: int = 8
    tail: int = 0
    cal_en: bool = False
    done: bool = False
    fail: bool = False

    def reset(self):
        self.__init__()

    def outputs(self):
        return (self.cap, self.tail, int(self.cal_en), int(self.done), int(self.fail))

    @staticmethod
    def _window(edges, cycles, state):
        """A window that counts for cycles REF cycles, opening on this edge. The count starts and
        stops half a cycle late, so the window is read after cycles + 1."""
        return dict(mark=edges, count_en=True, timer=cycles, state=state)

    def _failed(self, new):
        new.update(tail=0, cal_en=False, done=True, fail=True, state=IDLE)

    def step(self, start, edges, target):
        """One rising edge of REF; edges is the counters' sum mod 1024 at that edge."""
        window = (edges - self.mark) % 1024
        oscillates = window >= DETECT
        high_freq = window > target
        highest_quiet = self.sar if oscillates else self.trial
        threshold = highest_quiet + 1
        low_now = window if (not self.last_kept and not self.low_known) else self.count_low
        high_now = window if (self.last_kept and self.sar != 15) else self.count_high
        new = {}

        if self.state == IDLE:
            if start:
                # Step 1 over the upper three bits: tail 8 is taken as quiet at cap 8
                new.update(cap=8, cal_en=True, done=False, fail=False, second=False, sar=STEP1_QUIET,
                           bit_index=2, tail=0, state=QUENCH)

        elif self.state in (DETECT_W, STARTUP, COUNT, NEIGHBOUR) and self.timer != 0:
            # A window runs to its end; the count stops in its last cycle
            new.update(timer=self.timer - 1)
            if self.timer == 1:
                new.update(count_en=False)

        elif self.state == QUENCH:
            trial = self.sar | (1 << self.bit_index)
            new.update(trial=trial, tail=trial, **self._window(edges, WD - 1, DETECT_W))

        elif self.state == DETECT_W:
            if not oscillates:
                new.update(sar=self.trial)
            new.update(tail=0)
            if self.bit_index != 0:
                new.update(bit_index=self.bit_index - 1, state=QUENCH)
            elif not oscillates and self.trial == 15:
                self._failed(new)
            elif not self.second:
                new.update(tail=min(threshold + MARGIN, 15), **self._window(edges, WD - 1, STARTUP))
            elif threshold < BACKOFF:
                self._failed(new)
            else:
                new.update(tail=threshold - BACKOFF, cal_en=False, done=True, state=IDLE)

        elif self.state == STARTUP:
            if not oscillates:
                self._failed(new)
            else:
                new.update(sar=0, bit_index=3, low_known=False, cap=8, trial=8,
                           **self._window(edges, W, COUNT))

        elif self.state == COUNT:
            new.update(last_kept=high_freq)
            if high_freq:
                new.update(sar=self.trial, count_low=window, low_known=True)
            elif self.bit_index == 0:
                new.update(count_high=window)
            new.update(**self._window(edges, W, COUNT if self.bit_index != 0 else NEIGHBOUR))
            if self.bit_index != 0:
                base = self.trial if high_freq else self.sar
                trial = base | (1 << (self.bit_index - 1))
                new.update(bit_index=self.bit_index - 1, trial=trial, cap=trial)
            else:
                if high_freq:
                    trial = 15 if self.trial == 15 else self.trial + 1
                else:
                    trial = self.sar
                new.update(trial=trial, cap=trial)

        elif self.state == NEIGHBOUR:
            if self.sar == 15 and low_now > target:
                new.update(cap=15)
                self._failed(new)
            elif self.sar == 0 and low_now < target:
                new.update(cap=0)
                self._failed(new)
            else:
                nearer_high = abs(high_now - target) < abs(low_now - target)
                new.update(cap=self.sar + 1 if nearer_high else self.sar, second=True, sar=0,
                           bit_index=3, tail=0, state=QUENCH)

        for key, value in new.items():
            setattr(self, key, value)


@dataclass
class Case:
    name: str
    tank: Tank
    target: int
    cycles: int = 90
    resets: list = field(default_factory=lambda: [0])  # cycles held in reset, the first at least
    starts: list = field(default_factory=lambda: [1])  # cycles with start high
    expect: tuple = ()      # (cap, tail, done, fail) at the end, worked by hand
    about: str = ""


def run(case):
    """[(rst_n, start) a cycle], [outputs a cycle]: the machine as the Icarus bench drives it.
    A cycle's inputs are applied half a cycle before its rising edge, its outputs are read just
    after it, and the tank's edges fall in the first half of the cycle. The gate takes count_en
    on the falling edge, so a cycle's edges count when count_en was set after the edge before."""
    machine, tank = Machine(), Tank(list(case.tank.thresholds), list(case.tank.edges),
                                    case.tank.startup, case.tank.quiet_from,
                                    case.tank.glitch_at, case.tank.glitch_edges)
    total = 0
    gate = False
    inputs, outputs = [], []
    for n in range(case.cycles):
        in_reset = n in case.resets
        start = n in case.starts
        if in_reset:
            machine.reset()
            tank.age = 0
        else:
            machine.step(start, total % 1024, case.target)
        inputs.append((0 if in_reset else 1, int(start)))
        outputs.append(machine.outputs())
        edges = tank.cycle(machine.cap, machine.tail, n)
        # The counters and the gate are held at zero through a reset cycle
        if in_reset:
            total, gate = 0, False
        elif gate:
            total += edges
        gate = machine.count_en and not in_reset
    return inputs, outputs


def vector_text(case):
    inputs, outputs = run(case)
    tank = case.tank
    lines = [f"{case.target} {tank.startup} {tank.quiet_from} {case.cycles} {tank.glitch_at} "
             f"{tank.glitch_edges}",
             " ".join(str(t) for t in tank.thresholds),
             " ".join(str(e) for e in tank.edges)]
    for (rst_n, start), out in zip(inputs, outputs):
        lines.append(f"{rst_n} {start} " + " ".join(str(v) for v in out))
    return "\n".join(lines) + "\n"


# THE CASES
# Edges a REF cycle at each cap code: 66 at code 0 (2.64 GHz) down to 51 at code 15 (2.04 GHz).
EDGES = [66 - k for k in range(16)]
FLAT8 = [8] * 16


def moving(step):
    """Thresholds of 10 at cap 8 that move by `step` codes for every two cap codes."""
    return [min(max(10 + math.floor(step * (c - 8) / 2), 0), 15) for c in range(16)]


# Each case's final cap, tail, done and fail, worked by hand from the tank:
# - the threshold is found at cap 8, and the cap search lands on 6, where 4 x 60 = 240 = target;
# - the threshold found again at cap 6, less BACKOFF, is the tail: 8 - 5 = 3 with FLAT8.
CASES = [
    Case("nominal", Tank(FLAT8, EDGES), 240, expect=(6, 3, 1, 0),
         about="threshold 8 at every cap code, target at cap 6"),
    # Every trial oscillates, so the threshold reads 1, under BACKOFF: fail at the end
    Case("oscillates_at_tail_0", Tank([0] * 16, EDGES), 240, expect=(6, 0, 1, 1),
         about="oscillation at tail 0: the threshold reads 1, under BACKOFF"),
    # Quiet at 15 in step 1: fail with cap 8
    Case("never_oscillates", Tank([NEVER] * 16, EDGES), 240, expect=(8, 0, 1, 1),
         about="never oscillating: quiet at 15 in step 1"),
    # Threshold 15: step 2 runs at 15 (saturated), and 15 - 5 = 10
    Case("threshold_15", Tank([15] * 16, EDGES), 240, expect=(6, 10, 1, 0),
         about="threshold 15: step 2 at tail 15, saturated"),
    # At cap 6 the threshold is 10 - 1, 10 - 2 and 10 - 3, so the tail is 4, 3 and 2
    Case("moves_by_1", Tank(moving(1), EDGES), 240, expect=(6, 4, 1, 0),
         about="threshold 1 code lower at the kept cap code than at cap 8"),
    Case("moves_by_2", Tank(moving(2), EDGES), 240, expect=(6, 3, 1, 0),
         about="2 codes lower"),
    Case("moves_by_3", Tank(moving(3), EDGES), 240, expect=(6, 2, 1, 0),
         about="3 codes lower"),
    # The tank goes quiet as step 2 begins (cycle 19): its start-up window sees no edges
    Case("quiet_at_step_2", Tank(FLAT8, EDGES, quiet_from=19), 240, expect=(8, 0, 1, 1),
         about="a tank quiet from the start of step 2"),
    # 200 is under code 15's 204 and 270 over code 0's 264: each end, with fail
    Case("target_below_code_15", Tank(FLAT8, EDGES), 200, expect=(15, 0, 1, 1),
         about="target under code 15's count"),
    Case("target_above_code_0", Tank(FLAT8, EDGES), 270, expect=(0, 0, 1, 1),
         about="target over code 0's count"),
    # Threshold 4, one under BACKOFF 5, fails; threshold 5 ends at tail 5 - 5 = 0 without fail
    Case("threshold_below_backoff", Tank([4] * 16, EDGES), 240, expect=(6, 0, 1, 1),
         about="threshold 4, one under BACKOFF"),
    Case("threshold_at_backoff", Tank([5] * 16, EDGES), 240, expect=(6, 0, 1, 0),
         about="threshold 5, equal to BACKOFF: tail 0 without fail"),
    # Targets exactly at the ends are reached without fail
    Case("target_at_code_15", Tank(FLAT8, EDGES), 204, expect=(15, 3, 1, 0),
         about="target equal to code 15's count"),
    Case("target_at_code_0", Tank(FLAT8, EDGES), 264, expect=(0, 3, 1, 0),
         about="target equal to code 0's count"),
    # Between codes 5 (244) and 6 (240): the search keeps 5 and counts 6 in its fifth window
    Case("target_nearer_lower", Tank(FLAT8, EDGES), 243, expect=(5, 3, 1, 0),
         about="target 243, between codes 5 and 6, nearer code 5's 244"),
    Case("target_nearer_upper", Tank(FLAT8, EDGES), 241, expect=(6, 3, 1, 0),
         about="target 241, between codes 5 and 6, nearer code 6's 240"),
    Case("target_tie", Tank(FLAT8, EDGES), 242, expect=(5, 3, 1, 0),
         about="target 242, halfway between codes 5 and 6: the result 5 is kept"),
    # The same pair at target 241, with code 6 recounted past the target. The fifth window sets
    # cap 6 at cycle 44 (start in cycle 1, 3 (WD + 1) of step 1, WD of start-up and 4 (W + 1) of
    # search) and counts cycles 45 to 48, so a glitch in cycle 45 lands in it.
    # 240 + 2 = 242 is 1 above the target and nearer than code 5's 3, so 6 is kept; 240 + 5 = 245
    # is 4 above, and 5 is kept
    Case("recount_above_nearer", Tank(FLAT8, EDGES, glitch_at=45, glitch_edges=2), 241,
         expect=(6, 3, 1, 0),
         about="target 241, code 6 recounted at 242, 1 above and nearer than code 5's 244"),
    Case("recount_above_farther", Tank(FLAT8, EDGES, glitch_at=45, glitch_edges=5), 241,
         expect=(5, 3, 1, 0),
         about="target 241, code 6 recounted at 245, 4 above and farther than code 5's 244"),
    # Between codes 6 (240) and 7 (236): the last trial, 7, is not kept, so its count is the
    # neighbour's, and 6 keeps the count of its own trial
    Case("between_6_7_nearer_6", Tank(FLAT8, EDGES), 239, expect=(6, 3, 1, 0),
         about="target 239, between codes 6 and 7, nearer code 6's 240"),
    Case("between_6_7_nearer_7", Tank(FLAT8, EDGES), 237, expect=(7, 3, 1, 0),
         about="target 237, between codes 6 and 7, nearer code 7's 236"),
    Case("between_6_7_tie", Tank(FLAT8, EDGES), 238, expect=(6, 3, 1, 0),
         about="target 238, halfway between codes 6 and 7: the result 6 is kept"),
    # Between codes 0 (264) and 1 (260): no trial is kept, the last, 1, is the neighbour, and the
    # fifth window gives code 0's count
    Case("between_0_1_nearer_0", Tank(FLAT8, EDGES), 263, expect=(0, 3, 1, 0),
         about="target 263, between codes 0 and 1, nearer code 0's 264"),
    Case("between_0_1_nearer_1", Tank(FLAT8, EDGES), 261, expect=(1, 3, 1, 0),
         about="target 261, between codes 0 and 1, nearer code 1's 260"),
    Case("between_0_1_tie", Tank(FLAT8, EDGES), 262, expect=(0, 3, 1, 0),
         about="target 262, halfway between codes 0 and 1: the result 0 is kept"),
    # A reset in each step, then a new start that runs to the end
    Case("reset_in_step_1", Tank(FLAT8, EDGES), 240, cycles=110, resets=[0, 12, 13],
         starts=[1, 20], expect=(6, 3, 1, 0),
         about="reset in step 1, then a new start"),
    Case("reset_in_step_2", Tank(FLAT8, EDGES), 240, cycles=120, resets=[0, 35], starts=[1, 40],
         expect=(6, 3, 1, 0),
         about="reset in step 2, then a new start"),
    Case("reset_in_step_3", Tank(FLAT8, EDGES), 240, cycles=140, resets=[0, 60], starts=[1, 62],
         expect=(6, 3, 1, 0),
         about="reset in step 3, then a new start"),
    Case("reset_in_step_4", Tank(FLAT8, EDGES), 240, cycles=160, resets=[0, 73], starts=[1, 81],
         expect=(6, 3, 1, 0),
         about="reset in step 4, then a new start"),
    # Start again while busy (cycles 2 and 30) is not taken; after done (cycle 90) it is
    Case("start_twice", Tank(FLAT8, EDGES), 240, cycles=170, starts=[1, 2, 30, 90],
         expect=(6, 3, 1, 0),
         about="start while busy, and again after done"),
]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else "tests/cases/cal")
    folder.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        path = folder / f"{case.name}.vec"
        path.write_text(vector_text(case))
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
