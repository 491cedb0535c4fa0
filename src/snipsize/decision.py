"""Decision and reset times of the comparator, from the decision bench's waveforms."""

from .phase import MeasureError, RAIL_SHARE, decided, edges, read_wrdata

COLUMNS = ("clock", "outp", "outn", "dp", "dn", "temp")

# expected sign and input of each clock edge in benches/decision.sp
SEQUENCE = ((1, 1e-3), (-1, 1e-3), (1, 1e-4), (-1, 1e-4))


def read_bench(text):
    time, values = read_wrdata(text, len(COLUMNS))
    return time, dict(zip(COLUMNS, values))


def decision_time(time, edge, stop, winner, loser, vdd, share=RAIL_SHARE):
    """Time from the clock edge until the winner is within share of VDD and the loser within share of ground.

    Returns None when that does not happen before stop.
    """
    for index, moment in enumerate(time):
        if moment < edge:
            continue
        if moment > stop:
            break
        if decided(winner[index], loser[index], vdd, share):
            return moment - edge
    return None


def reset_time(time, edge, stop, waves, vdd, share=RAIL_SHARE):
    """Time from the falling clock edge until both outputs are low and both first-stage nodes high, to stay."""
    settled = None
    for index, moment in enumerate(time):
        if moment < edge:
            continue
        if moment > stop:
            break
        done = (waves["outp"][index] <= share * vdd and waves["outn"][index] <= share * vdd
                and waves["dp"][index] >= (1 - share) * vdd and waves["dn"][index] >= (1 - share) * vdd)
        if done and settled is None:
            settled = moment
        elif not done:
            settled = None
    return None if settled is None else settled - edge


def measure(time, waves, vdd, sequence=SEQUENCE):
    """Worst decision time for each input size, the worst reset time, and the count of wrong decisions.

    Times are in seconds. An input size whose every decision went the wrong way has no
    decision time. A decision that is not taken either way while the clock is high fails.
    """
    rising = edges(time, waves["clock"], vdd / 2, True)
    falling = edges(time, waves["clock"], vdd / 2, False)
    if len(rising) != len(sequence) or len(falling) != len(sequence):
        raise MeasureError(f"{len(rising)} rising and {len(falling)} falling clock edges, "
                           f"expected {len(sequence)} of each")
    worst = {}
    resets = []
    wrong = 0
    for index, ((sign, size), edge, release) in enumerate(zip(sequence, rising, falling)):
        if not edge < release:
            raise MeasureError("the clock falls before it rises")
        winner, loser = (waves["outp"], waves["outn"]) if sign > 0 else (waves["outn"], waves["outp"])
        taken = decision_time(time, edge, release, winner, loser, vdd)
        if taken is not None:
            worst[size] = max(worst.get(size, 0.0), taken)
        elif decision_time(time, edge, release, loser, winner, vdd) is not None:
            wrong += 1
        else:
            raise MeasureError(f"decision {index + 1} ({sign * size * 1e3:+g} mV) was not taken "
                               "while the clock was high")
        following = rising[index + 1] if index + 1 < len(rising) else time[-1]
        reset = reset_time(time, release, following, waves, vdd)
        if reset is None:
            raise MeasureError(f"the comparator was not reset before clock edge {index + 2}")
        resets.append(reset)
    return worst, max(resets), wrong
