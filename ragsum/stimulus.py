"""Bench sources of the macro's pins, as in the plan's verification set-up."""

PERIOD_NS = 200.0
FIRST_EDGE_NS = 150.0
VCM = 1.65
VREF = 1.0


def rising_edge_ns(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def sources(vin, code_bits=(0, 0, 0, 0, 0), short_inputs=False, sine_hz=None, chop=False, toggle_ns=None,
            power_down_ns=None):
    """Supply, input, reference, VCM, IBIAS, CLK, TRIM, CHOP and PD sources with their impedances.

    The differential input vin is split evenly about VCM, as a DC level or,
    with sine_hz, as the amplitude of a sine. With short_inputs both input
    pins go to VCM through their own 1 kohm. CHOP starts at the level that
    chop gives and, with toggle_ns, changes to the other level at that time.
    IBIAS comes from a supply of its own, as a bias block on the chip would
    feed it, so the VDD pin carries only the macro's own current. PD is low,
    or high from the first to the second time of power_down_ns, and the
    IBIAS source is off while it is high.
    """
    lines = ["vdd vdd 0 {vdd}"]
    if short_inputs:
        lines += ["rinp vinp vcm_src 1k", "rinn vinn vcm_src 1k"]
    elif sine_hz:
        lines += [f"vinp inp_src 0 sin({VCM} {vin / 2:.6f} {sine_hz:.6g})", "rinp inp_src vinp 1k",
                  f"vinn inn_src 0 sin({VCM} {-vin / 2:.6f} {sine_hz:.6g})", "rinn inn_src vinn 1k"]
    else:
        lines += [f"vinp inp_src 0 {VCM + vin / 2:.6f}", "rinp inp_src vinp 1k",
                  f"vinn inn_src 0 {VCM - vin / 2:.6f}", "rinn inn_src vinn 1k"]
    lines += [f"vrefp refp_src 0 {VCM + VREF / 2}", "rrefp refp_src vrefp 200",
              f"vrefn refn_src 0 {VCM - VREF / 2}", "rrefn refn_src vrefn 200",
              f"vcm vcm_src 0 {VCM}", "rvcm vcm_src vcm 1k",
              f"vclk clk_src 0 pulse({{vdd}} 0 {FIRST_EDGE_NS - PERIOD_NS / 2 - 1}n 2n 2n {PERIOD_NS / 2 - 2}n {PERIOD_NS}n)",
              "rclk clk_src clk 100"]
    lines += power_down(power_down_ns)
    start, other = ("{vdd}", "0") if chop else ("0", "{vdd}")
    if toggle_ns is None:
        lines.append(f"vchop chop 0 {start}")
    else:
        lines.append(f"vchop chop 0 pwl(0 {start} {toggle_ns:.1f}n {start} {toggle_ns + 2:.1f}n {other})")
    # trim pins through parameters, so a session can change the code by alterparam
    for bit, level in enumerate(code_bits):
        lines += [f".param {trim_parameter(bit)}={1 if level else 0}",
                  f"vt{bit} t{bit} 0 {{vdd*{trim_parameter(bit)}}}"]
    return "\n".join(lines) + "\n"


def power_down(interval_ns=None):
    """PD pin source and the IBIAS source, which is switched off with PD."""
    if interval_ns is None:
        return ["vpd pd 0 0", "vbias bias_supply 0 {vdd}",
                "ibias bias_supply ibias 10u", "rbias bias_supply ibias 10meg"]
    rise, fall = interval_ns
    if not 0 < rise < fall:
        raise ValueError(f"power-down interval {interval_ns} does not rise after 0 and fall after it rises")
    edges = f"{rise:.1f}n {{low}} {rise + 2:.1f}n {{high}} {fall:.1f}n {{high}} {fall + 2:.1f}n {{low}}"
    return [f"vpd pd 0 pwl(0 0 {edges.format(low='0', high='{vdd}')})",
            f"vbias bias_supply 0 pwl(0 {{vdd}} {edges.format(low='{vdd}', high='0')})",
            f"ibias bias_supply ibias pwl(0 10u {edges.format(low='10u', high='0')})",
            "rbias bias_supply ibias 10meg"]


def trim_parameter(bit):
    return f"trim_bit{bit}"


CROSSED_START = "chop_crossed"


def chopper_start(instance, prefix="", parameter=None):
    """.ic line that starts the clock generator's chopper flip-flop and phases straight.

    prefix leads the names of the nets that carry the chopper phases. The
    operating point is taken in phase 1, where the master latch holds. With
    parameter, the start is crossed where that parameter is 1, so that a
    session can invert it by alterparam.
    """
    high, low = ("{vdd}", "0") if parameter is None else (f"{{vdd*(1-{parameter})}}", f"{{vdd*{parameter}}}")
    phases = " ".join(f"v({prefix}{name})={level}" for name, level in
                      (("chs", high), ("chsb", low), ("chx", low), ("chxb", high),
                       ("chso", high), ("chsob", low), ("chxo", low), ("chxob", high)))
    return (f".ic v({instance}.chm)={high} v({instance}.chmb)={low} v({instance}.chq)={low} "
            f"v({instance}.chqb)={high}\n.ic {phases}")
