"""Stability bench: Re(Zin) at trim code + 2, then supply steps from the settled loop."""

import sys

from benches.common import BenchError, Corner, figure, run
from benches.measure import ringing
from benches.resonators import loop_gates, resonators_deck
from benches.zin import report_zin
from simulator.ngspice import NgspiceSession

SUPPLY_RANGE = (1.08, 1.32)
STEP_AT = 10e-9
EDGE = 1e-9
JUDGED_AFTER = 100e-9
# 25 ns holds 12 periods of the slowest ringing that the 2 ns average passes, and 60 at the band
JUDGED_FOR = 25e-9
RING_SMOOTH = 2e-9
SETTLED_RATIO = 0.99
POWER_UP = 1e-6
# 1 ns steps give the bias at 1 us within 0.2 uV of 100 ps steps (ss_cold, extracted)
POWER_UP_STEP = 1e-9
BIAS_STARTED_RATIO = 0.9


def far_supply(vdd):
    """The far end of the supply range from the corner's value (tt goes up)."""
    low, high = SUPPLY_RANGE
    return low if vdd - low > high - vdd else high


def step_supply(vdd):
    far = far_supply(vdd)
    back = STEP_AT + EDGE + JUDGED_AFTER + JUDGED_FOR
    stop = back + EDGE + JUDGED_AFTER + JUDGED_FOR
    points = [(0, vdd), (STEP_AT, vdd), (STEP_AT + EDGE, far), (back, far), (back + EDGE, vdd), (stop, vdd)]
    return points, [STEP_AT + EDGE, back + EDGE], stop


def supply_steps(corner, fc, bc, gates_op):
    """Ringing at res1 and res2 beyond 100 ns after each step, in a fresh session that starts
    from the operating point. The loop gates at the first step must sit at their operating
    point, which shows that no failed operating point fell back to a transient."""
    supply, steps, stop = step_supply(corner.vdd)
    figure("step_to_v", supply[2][1])
    gates = loop_gates(corner)
    with NgspiceSession(resonators_deck(corner, fc, bc, supply=supply), corner.workdir,
                        corner.workdir / "step.log") as session:
        session.command("save v(res1) v(res2) " + " ".join(gates))
        session.command(f"tran 5p {stop:g} 0 5p")
        time = session.vector("time").real
        settled = []
        for probe, operating in zip(gates, gates_op):
            at_step = float(session.vector(probe).real[time <= STEP_AT][-1])
            settled.append(at_step / operating)
            print(f"{probe} at the first step: {at_step:.4f} V, operating point {operating:.4f} V", flush=True)
        worst = 0.0
        for start in steps:
            for node in ("res1", "res2"):
                wave = session.vector(f"v({node})").real
                window = time <= start + JUDGED_AFTER + JUDGED_FOR
                worst = max(worst, ringing(time[window], wave[window], start + JUDGED_AFTER, RING_SMOOTH))
    figure("gate_settled_ratio", min(settled))
    if min(settled) < SETTLED_RATIO:
        raise BenchError(f"loop gate at {min(settled):.1%} of its operating point at the first step")
    return worst


def power_up(corner, fc, bc):
    """Bias start-up: the supply and code pins ramp from 0 V in 1 ns, and the DAC's output must
    reach 90 % of its operating point within 1 us."""
    with NgspiceSession(resonators_deck(corner, fc, bc), corner.workdir, corner.workdir / "bias_op.log") as session:
        session.command("op")
        operating = float(session.vector("v(xres.bias)").real[0])
    ramp = [(0, 0), (EDGE, corner.vdd), (POWER_UP, corner.vdd)]
    with NgspiceSession(resonators_deck(corner, fc, bc, supply=ramp), corner.workdir,
                        corner.workdir / "power_up.log") as session:
        session.command("save v(xres.bias)")
        session.command(f"tran {POWER_UP_STEP:g} {POWER_UP:g} 0 {POWER_UP_STEP:g} uic")
        final = float(session.vector("v(xres.bias)").real[-1])
    figure("bias_start_ratio", final / operating)
    if final < BIAS_STARTED_RATIO * operating:
        raise BenchError(f"bias reached {final:.3f} V of {operating:.3f} V in {POWER_UP:g} s")


def main():
    corner = Corner.from_environment()
    tested = report_zin(corner)
    if tested is None:
        return 0
    fc, raised, gates_op = tested
    figure("ring_mv", supply_steps(corner, fc, raised, gates_op) * 1e3)
    power_up(corner, fc, raised)
    return 0


if __name__ == "__main__":
    sys.exit(run("stability", main))
