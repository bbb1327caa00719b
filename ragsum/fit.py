import math

import numpy as np

from ragsum import ngspice, stimulus, trim, waves

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 5e6
CHOP_HZ = SAMPLE_RATE / 2
BAND = (100.0, 39e3)
# frequency of the small-signal capacitance runs
PROBE_HZ = 1e6

# drawn sampling and DAC capacitors, for the kT/C terms
CS1, CD1 = 2.0e-12, 2.0e-12
CS2, CD2 = 0.6e-12, 0.45e-12

# the first integrator's fit run moves the trim code once, to this code
FIT_CODE = 15


class FitError(ValueError):
    pass


# measurements

def gain_curve(vid, vod, level=0.8):
    """DC gain at zero output, its fall with output and the linear output range.

    The gain is the slope of the open-loop transfer. The model writes it as
    A0 (1 - curve v^2) out to +-level, where curve comes from the mean gain,
    and holds it there beyond. The swing is the linear output range: from
    zero out to where the slope first falls below a tenth of A0, the nearer
    of the two sides, or the end of the sweep.
    """
    vid = np.asarray(vid, dtype=float)
    vod = np.asarray(vod, dtype=float)
    if vid.shape != vod.shape or vid.size < 10 or not np.all(np.diff(vid) > 0):
        raise FitError("need a rising sweep with matching outputs")
    if not (vod[0] < -level and vod[-1] > level):
        raise FitError(f"the output does not span +-{level} V")
    slope = np.gradient(vod, vid)
    order = np.argsort(vod)
    at = lambda v: float(np.interp(v, vod[order], slope[order]))  # noqa: E731
    a0 = at(0.0)
    if a0 <= 1:
        raise FitError(f"gain at zero output is {a0:.3g}")
    a_level = 0.5 * (at(level) + at(-level))
    curve = max(0.0, (1 - a_level / a0) / level ** 2)
    ends = []
    for side in (1, -1):
        outward = order[::side]
        outward = outward[side * vod[outward] > 0]
        low = outward[slope[outward] < a0 / 10]
        ends.append(abs(vod[low[0]]) if low.size else abs(vod[outward[-1]]))
    swing = min(ends)
    if swing < level:
        raise FitError(f"the linear output range ends at {swing:.3g} V, inside the fitted +-{level} V")
    return {"gain": a0, "curve": curve, "swing": swing, "range": level}


def noise_terms(frequency, density, band=BAND, white_hz=1e6):
    """In-band rms and white density of an input-referred noise spectrum.

    density is in V/sqrt(Hz). The in-band rms integrates the power density
    over the band; the white density is read at white_hz.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 4 or not np.all(np.diff(frequency) > 0):
        raise FitError("need a rising frequency axis with matching densities")
    if frequency[0] > band[0] or frequency[-1] < max(band[1], white_hz):
        raise FitError("spectrum does not cover the band and the white point")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise FitError("noise density is not finite and positive")
    grid = np.geomspace(band[0], band[1], 2000)
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    in_band = math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))))
    white = float(np.exp(np.interp(math.log(white_hz), np.log(frequency), np.log(density))))
    return {"in_band": in_band, "white": white}


def charge_transfer(steps, columns):
    """Least-squares coefficients of integrator steps against their inputs.

    columns maps a name to the input of each cycle; a constant term named
    offset is added. Returns the coefficients and the rms residual.
    """
    steps = np.asarray(steps, dtype=float)
    names = list(columns)
    matrix = np.column_stack([np.asarray(columns[name], dtype=float) for name in names] + [np.ones(steps.size)])
    if matrix.shape[0] != steps.size or steps.size < matrix.shape[1] + 2:
        raise FitError("need more cycles than unknowns, with one input of each per cycle")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise FitError("the inputs do not separate the coefficients")
    solution, *_ = np.linalg.lstsq(matrix, steps, rcond=None)
    residual = steps - matrix @ solution
    result = dict(zip(names + ["offset"], (float(x) for x in solution)))
    result["residual"] = float(np.sqrt(np.mean(residual ** 2)))
    return result


def settling(time, values, windows, smallest=0.02):
    """Time constant and slew rate of an integrator's steps.

    Each window is an integration phase (start, end), and the final value is
    the one at its end. The time constant is the median of log-linear fits
    to the tail between 10% and 0.5% of each step. A single pole passes from
    70% to 30% of the way in tau ln(7/3); a step that takes visibly longer
    slews there, at the slope it keeps. slew is the largest such slope, or
    None when no step slewed, and linear_slope the largest step/tau of a
    step that did not slew. late is, for each window, the time from its
    start after which the error stays under 10% (None where the step is too
    small).
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    taus, passes, late = [], [], []
    for start, end in windows:
        grid = np.arange(start, end, 0.1e-9)
        if grid.size < 50:
            raise FitError("integration window too short")
        trace = waves.sample(time, values, grid)
        final = trace[-1]
        step = final - trace[0]
        if abs(step) < smallest:
            late.append(None)
            continue
        error = (final - trace) / step
        high = np.nonzero(np.abs(error) >= 0.1)[0]
        late.append(float(grid[min(high[-1] + 1, grid.size - 1)] - start) if high.size else 0.0)
        tail = (error < 0.1) & (error > 0.005)
        if high.size:
            tail[:high[-1] + 1] = False
        if np.count_nonzero(tail) >= 10:
            slope = np.polyfit(grid[tail], np.log(error[tail]), 1)[0]
            if slope < 0:
                taus.append(-1.0 / slope)
        above = np.nonzero(error >= 0.7)[0]
        below = np.nonzero(error <= 0.3)[0]
        if above.size and below.size and below[0] > above[-1]:
            t70 = np.interp(0.7, error[above[-1]:above[-1] + 2][::-1], grid[above[-1]:above[-1] + 2][::-1])
            t30 = np.interp(0.3, error[below[0] - 1:below[0] + 1][::-1], grid[below[0] - 1:below[0] + 1][::-1])
            if t30 > t70:
                passes.append((abs(step), t30 - t70))
    if len(taus) < 2 or not passes:
        raise FitError(f"too few settled steps: {len(taus)} time constants, {len(passes)} slopes")
    tau = float(np.median(taus))
    # a 20% longer pass than the pole's own is slewing, well clear of the fit's scatter
    single_pole = tau * math.log(7 / 3)
    slewed = [0.4 * size / duration for size, duration in passes if duration > 1.2 * single_pole]
    linear = [size / tau for size, duration in passes if duration <= 1.2 * single_pole]
    return {"tau": tau, "slew": max(slewed) if slewed else None, "slewing": len(slewed),
            "linear_slope": max(linear) if linear else 0.0, "steps": len(taus), "late": late}


def slew_bound(current, transconductance, beta, tau):
    """Largest differential slew rate of a single-stage OTA in its loop.

    current is the most that one output gives with the input overdriven, and
    transconductance the output current per volt of differential input, both
    with the outputs held. The load follows from the closed-loop time
    constant, C = 2 transconductance beta tau on each side, so the
    differential output slews at 2 current / C.
    """
    if min(current, transconductance, tau) <= 0 or not 0 < beta <= 1:
        raise FitError("current, transconductance and time constant must be positive and beta in (0, 1]")
    return current / (transconductance * beta * tau)


def threshold(levels, decisions):
    """Input at which a sweep of decisions turns from 0 to 1, midway between the two levels."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if levels.shape != decisions.shape or levels.size < 3 or not np.all(np.diff(levels) > 0):
        raise FitError("need a rising sweep of levels with one decision each")
    high = decisions > 0.5
    if high[0] or not high[-1]:
        raise FitError("the decisions do not change from 0 to 1 over the sweep")
    first = int(np.argmax(high))
    if not np.all(high[first:]):
        raise FitError("the decisions change more than once")
    return float(0.5 * (levels[first - 1] + levels[first]))


def step_noise(a, b, cs, cd, temperature_c, ota_in_band, ota_white, tau, share, band=BAND):
    """Rms noise of one integrator step at its output.

    The kT/C noise of the sampling and DAC capacitors, both sides and both
    phases, is 4 kT (cs + cd) / cs^2 at the input and reaches the output with
    a. The OTA's white noise is sampled over the closed-loop noise bandwidth
    1/(4 tau), its in-band excess over white (flicker) is spread over the
    Nyquist band, and both reach the output with the noise gain
    (cs + cd + cp) / ci = (a + b)(1 + share), share being cp / (cs + cd).
    """
    if share < 0:
        raise FitError("the parasitic share cannot be negative")
    kelvin = temperature_c + 273.15
    ktc = 4 * BOLTZMANN * kelvin * (cs + cd) / cs ** 2
    excess = max(0.0, ota_in_band ** 2 - ota_white ** 2 * (band[1] - band[0]))
    ota = ota_white ** 2 / (4 * tau) + excess * SAMPLE_RATE / (2 * band[1])
    noise_gain = (a + b) * (1 + share)
    return math.sqrt(a ** 2 * ktc + noise_gain ** 2 * ota)


def chopped_noise(frequency, density, chop_hz=CHOP_HZ, band=BAND):
    """In-band rms and density of an input-referred noise spectrum after square-wave chopping.

    Chopping at chop_hz folds the spectrum at each odd harmonic k chop_hz
    into the band with the weight 8 / (pi k)^2, and the weights sum to 1, so
    white noise passes unchanged. Harmonics above the spectrum's top take
    its last density.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 4 or not np.all(np.diff(frequency) > 0):
        raise FitError("need a rising frequency axis with matching densities")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise FitError("noise density is not finite and positive")
    if frequency[-1] < 3 * chop_hz or chop_hz <= 2 * band[1]:
        raise FitError("spectrum must reach the third chopping harmonic, and the chopper lie above the band")
    power, weights = 0.0, 0.0
    k = 1
    while k * chop_hz <= frequency[-1]:
        weight = 8 / (math.pi * k) ** 2
        power += weight * float(np.exp(np.interp(math.log(k * chop_hz), np.log(frequency), np.log(density ** 2))))
        weights += weight
        k += 2
    power += (1 - weights) * density[-1] ** 2
    return {"in_band": math.sqrt(power * (band[1] - band[0])), "density": math.sqrt(power)}


# decks

INTEGRATOR = {"ota1": "int1", "ota2": "int2"}


def network(integrator):
    """The integrator's subcircuit without its OTA and integrating capacitors, as integrator_switched.

    What is left on the summing nodes is the switches' and the wiring's own
    capacitance, and in phase 2 the sampling and DAC capacitors as well.
    Where the integrating capacitors sit inside a drawn network cell, they
    stay, and each output is driven with its summing node's signal from a
    source of its own, so that they carry no current and the output's other
    loads are not counted.
    """
    path = ngspice.ROOT / "circuits" / f"{integrator}.spice"
    if not path.is_file():
        raise FitError(f"{path}: missing")
    text = path.read_text().splitlines()
    lines, inside = [], False
    for line in text:
        lower = line.lower()
        if lower.startswith(f".subckt {integrator} "):
            inside = True
            line = f".subckt {integrator}_switched " + line.split(None, 2)[2]
        if not inside:
            continue
        if lower.startswith("xota ") or lower.startswith("xci"):
            continue
        lines.append(line)
        if lower.startswith(".ends"):
            break
    if not lines or not lines[-1].lower().startswith(".ends"):
        raise FitError(f"subcircuit {integrator} not found")
    ports = []
    for line in lines:
        if line.startswith("+") or line.lower().startswith(".subckt"):
            ports += line.lstrip("+").split()[2 if line.lower().startswith(".subckt") else 0:]
        elif ports:
            break
    return "\n".join(lines), ports


def _network_instance(name, integrator, ports, phase):
    """The network held at one phase's switch levels, its summing nodes driven apart in AC."""
    high, low = "vdd", "0"
    closed = {1: ("P1", "P1E"), 2: ("P2", "P2E", "DP")}[phase]
    levels = {"VDD": high, "VSS": low, "PD": low, "VREFP": "refp", "VREFN": "refn", "VCM": "vcm", "CHS": high, "CHSB": low,
              "CHX": low, "CHXB": high, "CHSO": high, "CHSOB": low, "CHXO": low, "CHXOB": high,
              "SUMP": f"sump{name}", "SUMN": f"sumn{name}", "OUTP": f"outp{name}", "OUTN": f"outn{name}"}
    for switch in ("P1", "P1E", "P2", "P2E", "DP", "DN"):
        levels[switch] = high if switch in closed else low
        levels[switch + "B"] = low if switch in closed else high
    nodes = [levels.get(port.upper(), "vcm" if port.upper().startswith(("V", "OUT")) else f"open{name}")
             for port in ports]
    return "\n".join([f"x{name} {' '.join(nodes)} {integrator}_switched",
                      f"vsump{name} sump{name} vcm dc 0 ac 0.5", f"vsumn{name} sumn{name} vcm dc 0 ac 0.5 180",
                      f"voutp{name} outp{name} vcm dc 0 ac 0.5 180", f"voutn{name} outn{name} vcm dc 0 ac 0.5",
                      f"ropen{name} open{name} 0 1g"])


def _series_switches(cell):
    """ota1's closed input-chopper switches in series with its inputs, whose noise it carries in either mode."""
    if cell != "ota1":
        return ""
    return ("xchp inp vdd inpc 0 sg13_hv_nmos w=12u l=0.45u ng=1\n"
            "xchn inn vdd innc 0 sg13_hv_nmos w=12u l=0.45u ng=1")


def _ota_deck(cell):
    """DC sweep, .noise and small-signal runs of one OTA and its integrator's network.

    Each OTA copy has its own bias and trim DAC as in the macro.
    """
    def bias(k):
        lines = [f"ibias{k} vdd ibias{k} 10u", f"rbias{k} vdd ibias{k} 10meg",
                 f"xbias{k} vdd 0 ibias{k} iota1_{k} iota2_{k} itrim{k} 0 bias"]
        if cell == "ota1":
            lines += [f"xtrimref{k} vdd 0 itrim{k} trefp trefn 0 iunit{k} trim_ref",
                      f"xtrim{k} vdd 0 iunit{k} 0 0 0 0 0 0 trimp{k} trimn{k} trim_dac", f"riota2{k} vdd iota2_{k} 100k"]
            return "\n".join(lines), f"iota1_{k} trimp{k} trimn{k} 0"
        lines += [f"ritrim{k} vdd itrim{k} 100k", f"riota1{k} vdd iota1_{k} 100k"]
        return "\n".join(lines), f"iota2_{k} 0"

    noise_bias, noise_pins = bias(1)
    sweep_bias, sweep_pins = bias(2)
    held_bias, held_pins = bias(3)
    integrator = INTEGRATOR[cell]
    subcircuit, ports = network(integrator)
    omega = 2 * math.pi * PROBE_HZ
    return f"""
vdd vdd 0 {{vdd}}
vcmsrc vcmsrc 0 {stimulus.VCM}
rcm vcmsrc vcm 1k

* open loop in band, the inductors close a unity dc loop for .noise
{noise_bias}
vid vid 0 dc 0 ac 1
einp dp vcm vid 0 0.5
einn dn vcm vid 0 -0.5
cinp dp inp 1
cinn dn inn 1
lfbp outn inp 1e9
lfbn outp inn 1e9
{_series_switches(cell)}
xdut vdd 0 {"inpc innc" if cell == "ota1" else "inp inn"} outp outn vcm {noise_pins} {cell}
xlp outp 0 cap_cmim w=20u l=20u
xln outn 0 cap_cmim w=20u l=20u

* open loop at dc, swept
{sweep_bias}
eswp sp vcm vid 0 0.5
eswn sn vcm vid 0 -0.5
xsweep vdd 0 sp sn sop son vcm {sweep_pins} {cell}

* outputs held at vcm, for the output current against the input
{held_bias}
vhold hold 0 {stimulus.VCM}
vbig big 0 dc 0
ehp hp hold big 0 0.5
ehn hn hold big 0 -0.5
xheld vdd 0 hp hn hop hon vcm {held_pins} {cell}
vhop hop hold 0
vhon hon hold 0

* the integrator's summing-node network in the hold and integration phases
vrefp refp 0 {stimulus.VCM + stimulus.VREF / 2}
vrefn refn 0 {stimulus.VCM - stimulus.VREF / 2}
vtrefp trefp 0 {stimulus.VCM + stimulus.VREF / 2}
vtrefn trefn 0 {stimulus.VCM - stimulus.VREF / 2}
{subcircuit}
{_network_instance("hold", integrator, ports, 1)}
{_network_instance("dump", integrator, ports, 2)}

.control
op
noise v(outp,outn) vid dec 20 100 10meg 1
setplot noise1
wrdata {cell}_noise.txt inoise_spectrum
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let cin = abs(imag(i(einp)))/({omega:.6g}*abs(v(inp)))
let chold = (abs(imag(i(vsumphold))) + abs(imag(i(vsumnhold))))/{omega:.6g}
let cdump = (abs(imag(i(vsumpdump))) + abs(imag(i(vsumndump))))/{omega:.6g}
echo "input_capacitance $&cin"
echo "hold_capacitance $&chold"
echo "dump_capacitance $&cdump"
dc vid -10m 10m 10u
let vod = v(sop)-v(son)
wrdata {cell}_sweep.txt vod
dc vbig -0.5 0.5 5m
let iout = (i(vhop)-i(vhon))/2
wrdata {cell}_held.txt iout
.endc
"""


def loop_pattern(cycles=10):
    """Input and decisions for the open-loop run.

    The decisions follow an ideal loop of the plan's coefficients, started
    from the integration phase that comes before the first cycle with a zero
    input and a decision of +1, so the states stay inside their swing. The
    input runs over most of full scale so that the coefficients separate.
    The first seed whose ideal states stay within 0.9 V and 0.7 V is used.
    """
    for seed in range(1, 100):
        rng = np.random.default_rng(seed)
        vin = np.round(rng.uniform(-0.9, 0.9, cycles), 3)
        v1, v2 = -0.37, -0.3
        decisions, peak1, peak2 = [], 0.37, 0.3
        for n in range(cycles):
            d = 1 if v2 >= 0 else -1
            decisions.append(d)
            v1, v2 = v1 + 0.37 * (vin[n] - d), v2 + 0.4 * v1 - 0.3 * d
            peak1, peak2 = max(peak1, abs(v1)), max(peak2, abs(v2))
        if peak1 < 0.9 and peak2 < 0.7:
            return vin, np.array(decisions)
    raise FitError("no input pattern keeps the states inside their swing")


def _pwl(name, node, values, change_ns, level, first):
    """Piecewise-linear source that takes each cycle's value at its change time with 2 ns edges."""
    points = [f"0 {level(first)}"]
    previous = first
    for n, value in enumerate(values):
        t = stimulus.rising_edge_ns(n) + change_ns
        points += [f"{t:.1f}n {level(previous)}", f"{t + 2:.1f}n {level(value)}"]
        previous = value
    return f"{name} {node} 0 pwl({' '.join(points)})"


def _loop_deck(vin, decisions, codes, chop, name):
    """Both integrators with the comparator's decision and the trim code driven from sources."""
    cycles = len(vin)
    positive = lambda v: f"{stimulus.VCM + v / 2:.6f}"  # noqa: E731
    negative = lambda v: f"{stimulus.VCM - v / 2:.6f}"  # noqa: E731
    high = lambda d: "{vdd}" if d > 0 else "0"  # noqa: E731
    low = lambda d: "0" if d > 0 else "{vdd}"  # noqa: E731
    # the input changes in the integration phase before its sampling phase,
    # the decision 20 ns after the rising edge, as the latch gives it, and the
    # trim code in the middle of a hold phase
    lines = [
        "vdd vdd 0 {vdd}",
        _pwl("vinp", "inp_src", vin, -40, positive, 0.0), "rinp inp_src vinp 1k",
        _pwl("vinn", "inn_src", vin, -40, negative, 0.0), "rinn inn_src vinn 1k",
        f"vrefp refp_src 0 {stimulus.VCM + stimulus.VREF / 2}", "rrefp refp_src vrefp 200",
        f"vrefn refn_src 0 {stimulus.VCM - stimulus.VREF / 2}", "rrefn refn_src vrefn 200",
        f"vcm vcm_src 0 {stimulus.VCM}", "rvcm vcm_src vcm 1k",
        "ibias vdd ibias 10u", "rbias vdd ibias 10meg",
        f"vclk clk_src 0 pulse({{vdd}} 0 {stimulus.FIRST_EDGE_NS - stimulus.PERIOD_NS / 2 - 1}n 2n 2n "
        f"{stimulus.PERIOD_NS / 2 - 2}n {stimulus.PERIOD_NS}n)",
        "rclk clk_src clk 100",
        f"vchop chop 0 {'{vdd}' if chop else '0'}",
        _pwl("vd", "d_src", decisions, 20, high, 1), "rd d_src d 100",
        _pwl("vdb", "db_src", decisions, 20, low, 1), "rdb db_src db 100",
    ]
    for bit in range(5):
        levels = [(trim.code_bits(int(code))[bit]) for code in codes]
        lines.append(_pwl(f"vt{bit}", f"t{bit}", levels, 40, lambda b: "{vdd}" if b else "0", levels[0]))
    stop = stimulus.rising_edge_ns(cycles) + 100
    lines += [
        "xbias vdd 0 ibias iota1 iota2 itrim 0 bias",
        "xtrimref vdd 0 itrim vrefp vrefn 0 iunit trim_ref",
        "xtrim vdd 0 iunit t0 t1 t2 t3 t4 0 trimp trimn trim_dac",
        "xclock vdd 0 clk chop 0 p1 p1b p1e p1eb p2 p2b p2e p2eb chs chsb chx chxb chso chsob chxo chxob clock_gen",
        "xdac vdd 0 p2 d db dp dpb dn dnb dac_logic",
        "xint1 vdd 0 vinp vinn vrefp vrefn vcm iota1 trimp trimn p1 p1b p1e p1eb p2 p2b p2e p2eb",
        "+ dp dpb dn dnb chs chsb chx chxb chso chsob chxo chxob v1p v1n sum1p sum1n 0 int1",
        "xint2 vdd 0 v1p v1n vrefp vrefn vcm iota2 p1 p1b p1e p1eb p2 p2b p2e p2eb",
        "+ dp dpb dn dnb v2p v2n sum2p sum2n sum1p sum1n 0 int2",
        "* the comparator as the load of v2, its outputs on their wiring",
        "xcomp vdd 0 v2p v2n p1 q qb comparator",
        "cq q 0 20f", "cqb qb 0 20f",
        f".ic v(sum1p)={stimulus.VCM} v(sum1n)={stimulus.VCM} v(v1p)={stimulus.VCM} v(v1n)={stimulus.VCM}",
        f".ic v(sum2p)={stimulus.VCM} v(sum2n)={stimulus.VCM} v(v2p)={stimulus.VCM} v(v2n)={stimulus.VCM}",
        ".ic v(q)=0 v(qb)={vdd}",
        stimulus.chopper_start("xclock"),
        ".control",
        "save v(v1p) v(v1n) v(v2p) v(v2n) v(p2) v(chs)",
        f"tran 0.5n {stop}n",
        f"wrdata {name}.txt v(v1p) v(v1n) v(v2p) v(v2n) v(p2) v(chs)",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def _comparator_deck(levels):
    entries = " ".join(f"{level:.6f}" for level in levels)
    return f"""
vdd vdd 0 {{vdd}}
.param vid=0
vclk clks 0 pulse(0 {{vdd}} 10n 1n 1n 95n 200n)
rclk clks clk 100
vinp ps 0 {{{stimulus.VCM} + vid/2}}
vinn ns 0 {{{stimulus.VCM} - vid/2}}
rinp ps inp 1k
rinn ns inn 1k
xdut vdd 0 inp inn clk q qb comparator
cq q 0 20f
cqb qb 0 20f
.ic v(q)=0 v(qb)={{vdd}}
.control
save v(q) v(vdd)
foreach level {entries}
  alterparam vid = $level
  reset
  tran 0.05n 40n
  meas tran qend find v(q) at=39n
  meas tran vsup find v(vdd) at=39n
  let high = qend/vsup
  echo "decision $level $&high"
  destroy all
end
.endc
"""


# runs

def read_noise(path):
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            continue
    data = np.array(rows)
    if data.ndim != 2 or data.shape[0] < 4 or data.shape[1] != 2:
        raise FitError(f"{path}: unreadable noise spectrum")
    return data[:, 0], data[:, 1]


def _decisions(log):
    levels, highs = [], []
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "decision":
            levels.append(float(fields[1]))
            highs.append(float(fields[2]))
    return levels, highs


def _echoed(log, name):
    values = [line.split()[1] for line in log.splitlines() if line.startswith(name + " ") and len(line.split()) == 2]
    if len(values) != 1:
        raise FitError(f"{name}: expected one value in the log, found {len(values)}")
    value = float(values[0])
    if not math.isfinite(value) or value <= 0:
        raise FitError(f"{name} = {value} is not a positive number")
    return value


def output_current(vid, current):
    """Output current per volt of input at zero, and the most that the output gives.

    current is each side's share of the differential output current with
    the outputs held, over a sweep of the differential input wide enough to
    steer the whole tail.
    """
    vid = np.asarray(vid, dtype=float)
    current = np.asarray(current, dtype=float)
    if vid.shape != current.shape or vid.size < 20 or not np.all(np.diff(vid) > 0) or not vid[0] < 0 < vid[-1]:
        raise FitError("need a rising sweep through zero with one current each")
    slope = np.gradient(current, vid)
    transconductance = float(np.interp(0.0, vid, slope))
    if transconductance <= 0:
        raise FitError(f"output current falls with the input ({transconductance:.3g} A/V)")
    if max(abs(slope[0]), abs(slope[-1])) > 0.05 * transconductance:
        raise FitError("the output current does not level off within the sweep")
    return {"transconductance": transconductance, "current": float(min(current[-1], -current[0]))}


def fit_ota(cell, folder):
    text = ngspice.deck(f"* {cell} dc sweep, noise and capacitances", _ota_deck(cell), mean_options=False)
    log = ngspice.run(text, f"fit_{cell}", folder)
    sweep = waves.read_wrdata(folder / f"{cell}_sweep.txt", ["vod"])
    held = waves.read_wrdata(folder / f"{cell}_held.txt", ["iout"])
    frequency, density = read_noise(folder / f"{cell}_noise.txt")
    hold, dump = _echoed(log, "hold_capacitance"), _echoed(log, "dump_capacitance")
    if dump <= hold:
        raise FitError(f"{cell}: the summing node holds less in phase 2 than in phase 1")
    # the plates that phase 2 connects are the sampling and dac capacitors
    parasitic = _echoed(log, "input_capacitance") + hold
    return {**gain_curve(sweep["time"], sweep["vod"]), **noise_terms(frequency, density),
            **output_current(held["time"], held["iout"]),
            "chopped_in_band": chopped_noise(frequency, density)["in_band"],
            "parasitic": parasitic, "share": parasitic / (dump - hold)}


def _windows(time, p2, cycles):
    vdd = float(np.max(p2))
    rises = waves.edges(time, p2, vdd / 2, rising=True)
    falls = waves.edges(time, p2, vdd / 2, rising=False)
    windows = [(r, f) for r in rises for f in falls if 0 < f - r < stimulus.PERIOD_NS * 1e-9]
    if len(windows) < cycles - 1:
        raise FitError(f"found {len(windows)} integration phases in {cycles} cycles")
    return windows


def trim_pattern(cycles):
    """Trim code of each cycle of the fit run: 0, then FIT_CODE from the middle on."""
    return np.array([0] * (cycles // 2) + [FIT_CODE] * (cycles - cycles // 2))


def fit_loop(folder, cycles=12, chop=False):
    """Charge transfer and settling of both integrators over an open-loop run.

    With chop, the chopper runs, and the first integrator's offset is split
    into its constant part and the parts that change sign with the chopper.
    """
    vin, decisions = loop_pattern(cycles)
    codes = trim_pattern(cycles)
    name = "fit_loop_chop" if chop else "fit_loop"
    # at reltol 1e-3 the coefficients moved by less than 1e-4 of their value and
    # the time constants by 4% from a run at 1e-4, in 0.75 of the time
    body = _loop_deck(vin, decisions, codes, chop, name)
    title = "* both integrators, decision from a source"
    try:
        ngspice.run(ngspice.deck(title, body, ["int1", "int2"]), name, folder)
    except ngspice.SimulationError as error:
        # klu stopped on a too small timestep in the first nanosecond with the
        # extracted second network at tt, where ngspice's default solver ran
        # the same deck, so the run is repeated without klu
        if "timestep too small" not in error.log.lower():
            raise
        body = "* the same tolerance without klu\n.option reltol=1e-3\n" + body
        ngspice.run(ngspice.deck(title, body, ["int1", "int2"], mean_options=False), name, folder)
    return analyse_loop(folder / f"{name}.txt", vin, decisions, codes, chop)


def analyse_loop(path, vin, decisions, codes, chop):
    """Coefficients and settling from the waveforms of an open-loop run."""
    cycles = len(vin)
    data = waves.read_wrdata(path, ["v1p", "v1n", "v2p", "v2n", "p2", "chs"])
    time = data["time"]
    v1 = data["v1p"] - data["v1n"]
    v2 = data["v2p"] - data["v2n"]
    # states at the end of each hold phase, one before the first decision
    instants = [(stimulus.rising_edge_ns(n) + 90) * 1e-9 for n in range(cycles + 1)]
    s1 = waves.sample(time, v1, instants)
    s2 = waves.sample(time, v2, instants)
    sign = chopper_states(time, data["chs"], cycles)
    vref = stimulus.VREF
    # cycle n samples vin[n], v1 and v2 of state n and integrates with decision
    # n. A new code shifts the held v1 at once, in the hold phase that ends
    # the step before the first integration with it, with the chopper state
    # of that hold phase.
    jumps = np.append(np.diff(codes), 0)
    held = np.append(sign[1:], sign[-1])
    columns = {"a1": vin, "b1": -vref * decisions, "g": -s2[:-1], "trim1": codes, "trim_jump": held * jumps}
    if chop:
        columns.update({"chop_ripple1": sign, "chop_trim1": sign * codes})
    first = charge_transfer(np.diff(s1), columns)
    second = charge_transfer(np.diff(s2), {"a2": s1[:-1], "b2": -vref * decisions})
    windows = _windows(time, data["p2"], cycles)
    return {"first": first, "second": second, "settle1": settling(time, v1, windows),
            "settle2": settling(time, v2, windows), "chopper": sign,
            "integration_time": float(np.median([f - r for r, f in windows])),
            "v1_peak": float(np.max(np.abs(s1))), "v2_peak": float(np.max(np.abs(s2)))}


def chopper_states(time, chs, cycles, first=0):
    """Chopper state in the integration phase of each cycle from first on: +1 straight (CHS high), -1 crossed."""
    vdd = float(np.max(chs))
    if vdd <= 0:
        raise FitError("the straight chopper phase never rises")
    middle = [(stimulus.rising_edge_ns(n) + 150) * 1e-9 for n in range(first, first + cycles)]
    levels = waves.sample(time, chs, middle) / vdd
    if np.any((levels > 0.1) & (levels < 0.9)):
        raise FitError("a chopper phase sits between the rails in the middle of phase 2")
    return np.where(levels > 0.5, 1.0, -1.0)


def reversal(default, chopped):
    """Integration time lost to the core outputs' reversal: the median delay,
    window by window, of the chopped steps' last 10% against the same steps unchopped."""
    if len(default) != len(chopped):
        raise FitError("the two runs have different integration phases")
    delays = [c - d for d, c in zip(default, chopped) if d is not None and c is not None]
    if len(delays) < 3:
        raise FitError(f"only {len(delays)} steps to compare")
    return max(0.0, float(np.median(delays)))


def fit_comparator(folder, span=0.01, step=0.0005):
    levels = np.arange(-span, span + step / 2, step)
    text = ngspice.deck("* comparator decisions over an input sweep", _comparator_deck(levels), mean_options=False)
    log = ngspice.run(text, "fit_comparator", folder)
    found, highs = _decisions(log)
    if len(found) != len(levels):
        raise FitError(f"comparator sweep gave {len(found)} of {len(levels)} decisions")
    return threshold(found, highs)


def resonator_body(path=None):
    """The resonator_g testbench without its title, includes and .end, for a deck of the model bench's own."""
    path = path or ngspice.ROOT / "benches" / "resonator_g.sp"
    if not path.is_file():
        raise FitError(f"{path}: missing")
    lines = path.read_text().splitlines()[1:]
    body = [line for line in lines if not line.lower().startswith(".include") and line.strip().lower() != ".end"]
    if not any(line.strip().lower() == ".endc" for line in body):
        raise FitError(f"{path}: no control section")
    return "\n".join(body) + "\n"


def printed(log, name):
    """The one value that a deck printed as 'name = value'."""
    values = []
    for line in log.splitlines():
        key, sign, value = line.partition("=")
        if sign and key.strip() == name:
            values.append(value.strip())
    if len(values) != 1:
        raise FitError(f"{name}: expected one value in the log, found {len(values)}")
    try:
        number = float(values[0])
    except ValueError:
        raise FitError(f"{name} = {values[0]} is not a number") from None
    if not math.isfinite(number):
        raise FitError(f"{name} = {number} is not finite")
    return number


def fit_resonator(folder):
    """g as the resonator_g row measures it, on the cells of this run."""
    text = ngspice.deck("* resonator_g, change of v1 per cycle per change of v2", resonator_body(), ["int1"],
                        mean_options=False)
    log = ngspice.run(text, "resonator_g", folder)
    return printed(log, "g")


def _slew(settle, ota, a, b):
    """The slew rate that the steps showed, or where none slewed, the bound from the OTA's current and load.

    The bound takes its load from the closed-loop time constant, which also
    holds the switches' resistance, so it lies on the low side.
    """
    beta = 1 / (1 + (a + b) * (1 + ota["share"]))
    bound = slew_bound(ota["current"], ota["transconductance"], beta, settle["tau"])
    return (bound if settle["slew"] is None else settle["slew"]), bound


def parameters(folder, temperature_c):
    """Every model parameter at the corner that the sign-off command sets."""
    ota1 = fit_ota("ota1", folder)
    ota2 = fit_ota("ota2", folder)
    loop = fit_loop(folder)
    chopped = fit_loop(folder, chop=True)
    offset = fit_comparator(folder)
    g = fit_resonator(folder)
    first, second, chop = loop["first"], loop["second"], chopped["first"]
    a1, b1, a2, b2 = abs(first["a1"]), abs(first["b1"]), abs(second["a2"]), abs(second["b2"])
    tau1, tau2 = loop["settle1"]["tau"], loop["settle2"]["tau"]
    slew1, bound1 = _slew(loop["settle1"], ota1, a1, b1)
    slew2, bound2 = _slew(loop["settle2"], ota2, a2, b2)
    result = {
        "a1": first["a1"], "b1": first["b1"], "g": g, "offset1": first["offset"],
        "a2": second["a2"], "b2": second["b2"], "offset2": second["offset"],
        "vref": stimulus.VREF, "trim1": first["trim1"],
        "gain1": ota1["gain"], "curve1": ota1["curve"], "swing1": ota1["swing"], "range1": ota1["range"],
        "tau1": tau1, "slew1": slew1,
        "gain2": ota2["gain"], "curve2": ota2["curve"], "swing2": ota2["swing"], "range2": ota2["range"],
        "tau2": tau2, "slew2": slew2,
        "chop_offset1": chop["offset"],
        "chop_ripple1": chop["chop_ripple1"], "chop_trim1": chop["chop_trim1"],
        "reversal1": reversal(loop["settle1"]["late"], chopped["settle1"]["late"]),
        "noise1": step_noise(a1, b1, CS1, CD1, temperature_c, ota1["in_band"], ota1["white"], tau1, ota1["share"]),
        "noise1_chop": step_noise(a1, b1, CS1, CD1, temperature_c, ota1["chopped_in_band"], ota1["white"], tau1,
                                  ota1["share"]),
        "noise2": step_noise(a2, b2, CS2, CD2, temperature_c, ota2["in_band"], ota2["white"], tau2, ota2["share"]),
        "comparator_offset": offset,
        "integration_time": loop["integration_time"],
    }
    details = {"ota1_noise_uv": ota1["in_band"] * 1e6, "ota1_noise_chopped_uv": ota1["chopped_in_band"] * 1e6,
               "ota2_noise_uv": ota2["in_band"] * 1e6,
               "ota1_white_nv": ota1["white"] * 1e9, "ota2_white_nv": ota2["white"] * 1e9,
               "parasitic1_pf": ota1["parasitic"] * 1e12, "parasitic2_pf": ota2["parasitic"] * 1e12,
               "share1": ota1["share"], "share2": ota2["share"],
               "slew1_bound_v_per_us": bound1 * 1e-6, "slew2_bound_v_per_us": bound2 * 1e-6,
               "slewing_steps1": loop["settle1"]["slewing"], "slewing_steps2": loop["settle2"]["slewing"],
               "g_bench": g, "g_fitted": first["g"],
               "trim1_uv": first["trim1"] * 1e6, "trim_jump1_uv": first["trim_jump"] * 1e6,
               "chop_trim1_uv": chop["chop_trim1"] * 1e6,
               "chop_trim_left_uv": chop["trim1"] * 1e6,
               "fit1_residual_uv": first["residual"] * 1e6, "fit2_residual_uv": second["residual"] * 1e6,
               "fit1_chop_residual_uv": chop["residual"] * 1e6,
               "v1_peak_v": loop["v1_peak"], "v2_peak_v": loop["v2_peak"]}
    return result, details
