"""Clock-to-output tables and pin capacitances."""

from itwin import deck
from itwin.modes import ProbeError, set_idle

SETTLE_START = 2e-9
SETTLE_DOUBLINGS = 4
SETTLED = 0.01
STEP = 5e-12
DATA_RAMP = 50e-12


def _clock_train(electrical, ramp_time, phase, edges, clock_edge):
    """Clock that starts idle and makes `edges` alternating edges, each a phase apart."""
    vdd = electrical.vdd
    idle, active = deck.clock_levels(electrical, clock_edge)
    ramps, times = [], []
    level = idle
    start = 0.05e-9
    for _ in range(edges):
        target = active if level == idle else idle
        ramps.append(deck.ramp(start + 0.5 * ramp_time, ramp_time, level, target, 0.5 * vdd))
        edge = "rise" if target > level else "fall"
        crossing = electrical.input_level(edge)
        times.append(start + (crossing - level) / (target - level) * ramp_time)
        level = target
        start += ramp_time + phase
    return deck.pwl(idle, ramps), times, start


def clock_to_output(session, cell, electrical, transition, load, phase=SETTLE_START, output=None):
    """Delay and transition of an output for a captured 1 and a captured 0, and the phase used.

    An output that takes the inverse of the captured value rises when 0 is captured.
    """
    output = output or cell.output
    follows = cell.follows(output)
    clock_source, _ = deck.source_names(cell.clock)
    data_first, data_second = deck.source_names(cell.constrained[0])
    capacitor = deck.load_name(output)
    output = output.lower()
    vdd = electrical.vdd
    ramp_time = electrical.full_ramp(transition, cell.clock_edge)
    session.run(f"alter {capacitor} {load:.6e}")

    for _ in range(SETTLE_DOUBLINGS + 1):
        # priming edge captures 0, then 1 is captured and then 0 again
        clock, times, stop = _clock_train(electrical, ramp_time, phase, 5, cell.clock_edge)
        # data moves in the middle of the settled half-period, clear of the clock ramp
        priming, _, capture_one, _, capture_zero = times
        rise_at = priming + 0.5 * ramp_time + 0.5 * phase
        fall_at = capture_one + 0.5 * ramp_time + 0.5 * phase
        first = deck.pwl(0.0, [deck.ramp(rise_at, DATA_RAMP, 0.0, vdd, 0.5 * vdd)])
        second = deck.pwl(0.0, [deck.ramp(fall_at, DATA_RAMP, 0.0, -vdd, -0.5 * vdd)])
        stop += phase
        step = STEP
        commands = deck.transient({clock_source: clock, data_first: first, data_second: second},
                                  step, stop) + [
            f"meas tran qone find v({output}) at={capture_one:.6e}",
            f"meas tran qzero find v({output}) at={capture_zero:.6e}",
            f"meas tran qlast find v({output}) at={stop - step:.6e}",
        ]
        levels = session.measure("\n".join(commands), ["qone", "qzero", "qlast"])

        # before capturing 1 the output holds the captured 0, and before capturing 0 the 1
        low, high = (0.0, vdd) if follows else (vdd, 0.0)
        settled = (abs(levels["qone"] - low) < SETTLED * vdd and abs(levels["qzero"] - high) < SETTLED * vdd
                   and abs(levels["qlast"] - low) < SETTLED * vdd)
        if settled:
            break
        phase *= 2
    else:
        raise ProbeError(f"{cell.short}: output does not settle within a phase of {phase * 1e9:.1f} ns "
                         f"at {transition * 1e9:.4f} ns and {load * 1e12:.4f} pF")

    # crossings of both output edges
    rise_at, fall_at = (capture_one, capture_zero) if follows else (capture_zero, capture_one)
    lower = {edge: electrical.slew_lower[edge] * vdd for edge in ("rise", "fall")}
    upper = {edge: electrical.slew_upper[edge] * vdd for edge in ("rise", "fall")}
    commands = [
        f"meas tran rmid when v({output})={electrical.output_level('rise'):.6g} rise=1 td={rise_at:.6e}",
        f"meas tran rlow when v({output})={lower['rise']:.6g} rise=1 td={rise_at:.6e}",
        f"meas tran rhigh when v({output})={upper['rise']:.6g} rise=1 td={rise_at:.6e}",
        f"meas tran fmid when v({output})={electrical.output_level('fall'):.6g} fall=1 td={fall_at:.6e}",
        f"meas tran fhigh when v({output})={upper['fall']:.6g} fall=1 td={fall_at:.6e}",
        f"meas tran flow when v({output})={lower['fall']:.6g} fall=1 td={fall_at:.6e}",
    ]
    names = ["rmid", "rlow", "rhigh", "fmid", "fhigh", "flow"]
    crossing = session.measure("\n".join(commands), names)
    derate = electrical.slew_derate
    return {
        "cell_rise": crossing["rmid"] - rise_at,
        "rise_transition": (crossing["rhigh"] - crossing["rlow"]) / derate,
        "cell_fall": crossing["fmid"] - fall_at,
        "fall_transition": (crossing["flow"] - crossing["fhigh"]) / derate,
    }, phase


def delay_tables(session, cell, electrical, transitions, loads, progress=None, output=None):
    """Tables of one output on its own grid, every other output at its own load."""
    output = output or cell.output
    if output not in cell.outputs:
        raise ProbeError(f"{cell.short}: {output} is not an output of cells.toml")
    tables = {kind: [] for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}

    # hold the side inputs that let the first constrained pin reach the storage
    levels = dict(cell.side_states(cell.constrained[0])[0].levels)
    if levels:
        set_idle(session, cell, electrical, levels)
    try:
        for transition in transitions:
            rows = {kind: [] for kind in tables}

            # start each load from the phase that settled the last, smaller one
            phase = SETTLE_START
            for load in loads:
                values, phase = clock_to_output(session, cell, electrical, transition, load, phase, output)
                for kind in tables:
                    rows[kind].append(values[kind])
            for kind in tables:
                tables[kind].append(rows[kind])
            if progress:
                progress(f"{cell.short} {output} delays at {transition * 1e9:.4f} ns done")
    finally:
        session.run(f"alter {deck.load_name(output)} {cell.outputs[output]:.6e}")
        if levels:
            set_idle(session, cell, electrical)
    return tables


def pin_capacitance(session, cell, electrical, pin, transition):
    """Charge over swing of one input pin during its rising and its falling ramp, other inputs idle."""
    set_idle(session, cell, electrical)
    first, second = deck.source_names(pin)
    vdd = electrical.vdd
    ramp_time = electrical.full_ramp(transition, "rise")
    settle = SETTLE_START
    rise_start = 0.2e-9
    fall_start = rise_start + ramp_time + settle
    stop = fall_start + ramp_time + settle
    points = deck.pwl(0.0, [deck.ramp(rise_start + 0.5 * ramp_time, ramp_time, 0.0, vdd, 0.5 * vdd)])
    back = deck.pwl(0.0, [deck.ramp(fall_start + 0.5 * ramp_time, ramp_time, 0.0, -vdd, -0.5 * vdd)])
    step = STEP

    # Integrate over each ramp alone. Charge that the cell draws after the edge, while its
    # internal nodes settle, does not slow the cell that drives the pin.
    at = deck.time_text
    commands = deck.transient({first: points, second: back}, step, stop) + [
        f"meas tran qrise integ i({first}) from={at(rise_start)} to={at(rise_start + ramp_time)}",
        f"meas tran qfall integ i({first}) from={at(fall_start)} to={at(fall_start + ramp_time)}",
    ]
    charge = session.measure("\n".join(commands), ["qrise", "qfall"])

    set_idle(session, cell, electrical)
    return {"rise": abs(charge["qrise"]) / vdd, "fall": abs(charge["qfall"]) / vdd}
