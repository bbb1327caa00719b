"""Writes benches/ota1_stability.sp and benches/ota2_stability.sp; run from the project root.

The differential loop is broken at the OTA outputs (Tian double injection),
the CMFB loop at the gate resistor of the top sources. ota1 sits in its
chopper, held straight, with the switch sizes of int1.
"""

# the input chopper is nmos alone, the output chopper a transmission gate
CHOPPER_IN = "w=12u l=0.45u ng=1"
CHOPPER_OUT_N = "w=24u l=0.6u ng=1"
CHOPPER_OUT_P = "w=48u l=0.5u ng=1"


def gate_pair(name, a, b, on):
    """A transmission gate of the output chopper's size, held on or off."""
    n, p = ("vdd", "0") if on else ("0", "vdd")
    return [f"{name}_n {a} {n} {b} 0 sg13_hv_nmos {CHOPPER_OUT_N}",
            f"{name}_p {a} {p} {b} vdd sg13_hv_pmos {CHOPPER_OUT_P}"]


def chopper(k):
    """Straight switches on, crossed ones off, between the network and the core pins of ota1."""
    return ["* chopper held straight",
            f"xchin_sp{k} inp{k} vdd cinp{k} 0 sg13_hv_nmos {CHOPPER_IN}",
            f"xchin_sn{k} inn{k} vdd cinn{k} 0 sg13_hv_nmos {CHOPPER_IN}",
            f"xchin_xp{k} inp{k} 0 cinn{k} 0 sg13_hv_nmos {CHOPPER_IN}",
            f"xchin_xn{k} inn{k} 0 cinp{k} 0 sg13_hv_nmos {CHOPPER_IN}",
            *gate_pair(f"xchout_sp{k}", f"outp{k}", f"v1p{k}", True),
            *gate_pair(f"xchout_sn{k}", f"outn{k}", f"v1n{k}", True),
            *gate_pair(f"xchout_xp{k}", f"outp{k}", f"v1n{k}", False),
            *gate_pair(f"xchout_xn{k}", f"outn{k}", f"v1p{k}", False)]

def cap(name, a, b, side):
    return f"x{name} {a} {b} cap_cmim w={side}u l={side}u"

def deck(cell, trim, p2, p1, title, chopped=False):
    # p2/p1: dict(cin=[sides to vcm via 300 ohm], cpar=side or None, ci=side, cout=[sides])
    out = [title, "* written by benches/gen_stability.py", "vdd vdd 0 {vdd}", "vcmsrc vcmsrc 0 1.65", "rcm vcmsrc vcm 1k",
           "vbot vbot 0 1.65", ""]
    # the cells around the ota, as in the macro; a configuration that supplies
    # them drops these copies
    needed = ["bias"] + (["trim_ref", "trim_dac"] if trim else [])
    out[6:6] = [""] + [f".include $ROOT/circuits/{name}.spice" for name in needed]
    if trim:
        out[5:5] = ["vtrefp trefp 0 2.15", "vtrefn trefn 0 1.15"]
    # through the chopper's switches gmin and source stepping failed with 1 gohm
    # across ci at tt, fast and slow_cold; with 100 mohm the operating point
    # converges and the margins move by under 0.02 deg, its pole lying near 300 hz
    rdc = "100meg" if chopped else "1g"
    for k, ph in (("2", p2), ("1", p1)):
        label = "integration phase" if k == "2" else "hold phase"
        out.append(f"* {label}")
        out += [f"ibias{k} vdd ibias{k} 10u", f"rbias{k} vdd ibias{k} 10meg",
                f"xbias{k} vdd 0 ibias{k} iota1_{k} iota2_{k} itrim{k} 0 bias"]
        ref = f"iota1_{k}" if trim else f"iota2_{k}"
        spare = [f"iota2_{k}"] if trim else [f"iota1_{k}", f"itrim{k}"]
        out += [f"rspare{k}{j} vdd {node} 100k" for j, node in enumerate(spare)]
        inputs = f"cinp{k} cinn{k}" if chopped else f"inp{k} inn{k}"
        pins = f"vdda{k} 0 {inputs} oap{k} oan{k} vcm {ref}"
        if trim:
            out.append(f"xtrimref{k} vdd 0 itrim{k} trefp trefn 0 iunit{k} trim_ref")
            out.append(f"xtrim{k} vdd 0 iunit{k} 0 0 0 0 0 0 trimp{k} trimn{k} trim_dac")
            pins += f" trimp{k} trimn{k}"
        pins += " 0"
        out += [f"vsup{k} vdd vdda{k} 0", f"xdut{k} {pins} {cell}"]
        out += [f"vtp{k} outp{k} oap{k} dc 0 ac 0", f"vtn{k} outn{k} oan{k} dc 0 ac 0 180",
                f"itip{k} 0 outp{k} dc 0 ac 0", f"itin{k} 0 outn{k} dc 0 ac 0 180",
                f"ibv{k} xdut{k}.cmfb xdut{k}.topg dc 0 ac 0", f"ibi{k} 0 xdut{k}.cmfb dc 0 ac 0"]
        # the load side of the outputs, behind the chopper when there is one
        lp, ln = (f"v1p{k}", f"v1n{k}") if chopped else (f"outp{k}", f"outn{k}")
        if chopped:
            out += chopper(k)
        out += [cap(f"cip{k}", lp, f"inn{k}", ph["ci"]), cap(f"cin{k}", ln, f"inp{k}", ph["ci"])]
        out += [f"rdcp{k} {lp} inn{k} {rdc}", f"rdcn{k} {ln} inp{k} {rdc}"]
        for j, side in enumerate(ph["cin"]):
            for s, node in (("p", f"inp{k}"), ("n", f"inn{k}")):
                out += [cap(f"cs{s}{j}{k}", node, "vbot", side)]
        if ph.get("cpar"):
            out += [cap(f"cpp{k}", f"inp{k}", "0", ph["cpar"]), cap(f"cpn{k}", f"inn{k}", "0", ph["cpar"])]
        for j, side in enumerate(ph["cout"]):
            out += [cap(f"clp{j}{k}", lp, "0", side), cap(f"cln{j}{k}", ln, "0", side)]
        if ph.get("cwire"):
            out += [f"xwp{k} {lp} 0 cparasitic c={ph['cwire']}", f"xwn{k} {ln} 0 cparasitic c={ph['cwire']}"]
        out.append("")
    out += ["* replica of the gate resistor, read at the operating point",
            "irep 0 rep dc 1u", "xrep rep 0 0 rppd w=2u l=8u", ""]
    out += [".control", "op", "let rgate = v(rep)/1u", 'echo "rgate_ohm = $&rgate"']
    if not trim:
        out += ["let idd = i(vsup2)*1e6", 'echo "idd_ua = $&idd"']
    cases = [("2", "diff", "pm_diff_deg", "ugf_diff_mhz"), ("2", "cm", "pm_cm_deg", "ugf_cm_mhz"),
             ("1", "diff", "pm_diff_p1_deg", "ugf_diff_p1_mhz"), ("1", "cm", "pm_cm_p1_deg", "ugf_cm_p1_mhz")]
    plot = 1
    for k, mode, pm, ugf in cases:
        where = "integration" if k == "2" else "hold"
        if mode == "diff":
            out += ["", f"* differential loop, {where} phase, broken at the outputs",
                    f"alter vtp{k} acmag=1", f"alter vtn{k} acmag=1",
                    "ac dec 40 10k 3g",
                    f"let tv = -(v(oap{k})-v(oan{k}))/(v(outp{k})-v(outn{k}))",
                    f"alter vtp{k} acmag=0", f"alter vtn{k} acmag=0",
                    f"alter itip{k} acmag=1", f"alter itin{k} acmag=1",
                    "ac dec 40 10k 3g",
                    f"let iab = -(i(vtp{k})-i(vtn{k}))/2",
                    f"alter itip{k} acmag=0", f"alter itin{k} acmag=0"]
        else:
            # a series voltage v in the gate resistor equals a current v/rg across it
            out += ["", f"* cmfb loop, {where} phase, broken at the top source gate resistor",
                    f"alter ibv{k} acmag=1",
                    "ac dec 40 10k 3g",
                    f"let tv = -v(xdut{k}.cmfb)/(v(xdut{k}.cmfb) + op1.rgate)",
                    f"alter ibv{k} acmag=0", f"alter ibi{k} acmag=1",
                    "ac dec 40 10k 3g",
                    f"let iab = (v(xdut{k}.cmfb)-v(xdut{k}.topg))/op1.rgate - 1",
                    f"alter ibi{k} acmag=0"]
        out += ["let ti = -iab/(1+iab)",
                f"let t = (ac{plot}.tv*ti - 1)/(ac{plot}.tv + ti + 2)",
                "let tdb = db(t)", "let tph = 180/pi*cph(t)",
                "meas ac fu when tdb=0 fall=1", "meas ac phu find tph at=fu",
                "let pmv = 180 + phu", "while pmv > 180", "let pmv = pmv - 360", "end",
                "while pmv < -180", "let pmv = pmv + 360", "end", "let fmhz = fu/1e6", "let t0 = tdb[0]",
                f'echo "{pm} = $&pmv"', f'echo "{ugf} = $&fmhz"', f'echo "dc_loop_{mode}{k}_db = $&t0"']
        plot += 2
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"

ota1 = deck("ota1", True,
            dict(cin=["36.5", "36.5"], ci="60", cout=["16.3"]),
            dict(cin=[], cpar="8.1", ci="60", cout=["16.3", "20"]),
            "ota1 differential and cmfb loop phase margins", chopped=True)
ota2 = deck("ota2", False,
            dict(cin=["20", "17.3"], ci="31.6", cout=[], cwire="141f"),
            dict(cin=[], ci="31.6", cout=[], cwire="141f"),
            "ota2 differential and cmfb loop phase margins")
open("benches/ota1_stability.sp", "w").write(ota1)
open("benches/ota2_stability.sp", "w").write(ota2)
