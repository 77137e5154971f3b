"""Closed-loop transistor bench: picks the band as the search would, then locks the whole macro."""

from __future__ import annotations

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from horvek import measure

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 500e-12
STEP = "2.5p"

# timeline of the loop run, in seconds
ARM_AT = 1.0e-9
RELEASE_AT = 2.05e-9
STATIC_FROM = 11e-9
STATIC_TO = STATIC_FROM + 32 * PERIOD
RIPPLE_FROM = STATIC_TO
RIPPLE_TO = RIPPLE_FROM + 2 / 50e6
STOP = RIPPLE_TO + 0.3e-9

# the search decides at 0.58 vdd so the kept band locks inside the window, not at its 0.6 vdd edge
SEARCH_LEVEL = 0.58

# a settled loop moves less than this over the static window
SETTLED_PP_PS = 3.0
PROBES = ["v(ref)", "v(xdut.buf0)", "v(phase8)", "v(xdut.vctrl)", "v(clk_logic)", "v(s2)", "v(s3)", "v(s5)", "v(s8)",
          "v(early)", "v(late)", "v(range_lo)", "v(range_hi)", "i(vdd)"]
LOCK_BITS = {"s2": 0, "s3": 0, "s5": 1, "early": 0, "late": 0, "range_lo": 0, "range_hi": 0}


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        sys.exit(f"loopbench: {', '.join(missing)} not set; run it through 'signoff sim signoff/horvek.toml loop'")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


def run_ngspice(deck: Path) -> str:
    log = deck.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    # ngspice can abort a transient and still exit 0
    fatal = re.search(r"(?im)^(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*failed!)$", text)
    if done.returncode != 0 or fatal:
        sys.exit(f"loopbench: ngspice failed on {deck.name}: {fatal.group(0) if fatal else done.returncode}; see {log}")
    return text


def band_levels(band: int, vdd: float) -> str:
    return "\n".join(f"vb{bit} band{bit} 0 {vdd * ((band >> bit) & 1):g}" for bit in range(4))


def head(header: Path, netlist: Path) -> str:
    return "\n".join([
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/circuits/horvek_line.sp"',
        f'.include "{ROOT}/circuits/horvek_dll.sp"',
        # gear: trap stopped on a time step of 1e-24 s at a reference edge with 2 ps steps
        ".option method=gear rshunt=1e10 klu",
    ])


def line_delay(folder: Path, header: Path, netlist: Path, vdd: float, band: int) -> float:
    """Delay of the line from buf0 to phase8, running at the reference, vctrl held at the search tap (0.58 vdd).

    A line that has run for a few cycles is a few percent faster than one that sees its first edge, so the
    trial reads the sixth edge, as the sense flops would.
    """
    deck = folder / f"search_band{band}.sp"
    deck.write_text(f"""* Horvek band trial {band}
{head(header, netlist)}
vdd vdd 0 {vdd}
Xbmr nbias vdd 0 horvek_bmr
vc vctrl 0 {SEARCH_LEVEL * vdd:g}
{band_levels(band, vdd)}
vin ref_src 0 pulse(0 {vdd} 200p 15p 15p {PERIOD / 2 - 15e-12:g} {PERIOD:g})
Rin ref_src ref 200
Xline ref vctrl nbias band0 band1 band2 band3 buf0 buf0s p1 p2 p3 p4 p5 p6 p7 phase8 vdd 0 horvek_line
Cl0 buf0 0 {{20f*cap_scale}}
Cl0s buf0s 0 {{20f*cap_scale}}
Cl1 p1 0 {{20f*cap_scale}}
Cl2 p2 0 {{20f*cap_scale}}
Cl3 p3 0 {{20f*cap_scale}}
Cl4 p4 0 {{20f*cap_scale}}
Cl5 p5 0 {{20f*cap_scale}}
Cl6 p6 0 {{20f*cap_scale}}
Cl7 p7 0 {{20f*cap_scale}}
Cl8 phase8 0 {{20f*cap_scale}}
.control
tran {STEP} {0.2e-9 + 6 * PERIOD + 1.6e-9:g} 0 {STEP}
meas tran dline trig v(buf0) val={vdd / 2:g} rise=6 targ v(phase8) val={vdd / 2:g} rise=6
.endc
.end
""")
    text = run_ngspice(deck)
    found = re.search(r"(?m)^dline\s*=\s*(\S+)", text)
    if not found:
        sys.exit(f"loopbench: no delay measured for band {band}; see {deck.with_suffix('.log')}")
    return float(found.group(1))


def search(folder, header, netlist, vdd):
    """Four-step SAR near the fast edge: keep the slowest band that still reads short at 0.58 vdd."""
    band, trials = 0, []
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        delay = line_delay(folder, header, netlist, vdd, trial)
        trials.append((trial, delay))
        if delay < PERIOD:
            band = trial
    if band == 0:
        delay = line_delay(folder, header, netlist, vdd, 0)
        trials.append((0, delay))
        if delay >= PERIOD:
            sys.exit("loopbench: band 0 reads long at the search tap, the reference is too fast for the line")
    return band, trials


def loop_deck(folder, header, netlist, vdd, band) -> Path:
    deck = folder / "loop.sp"
    probes = " ".join(PROBES)
    loads = "\n".join(f"Cl{k} phase{k} 0 {{20f*cap_scale}}" for k in range(1, 9))
    deck.write_text(f"""* Horvek closed loop, band {band}, from the fast edge, armed
{head(header, netlist)}

* supply with 10 mV pk-pk 50 MHz ripple from {RIPPLE_FROM * 1e9:g} ns
{f"vdd vdd 0 dc {vdd} sin({vdd} 5m 50meg {RIPPLE_FROM:g} 0 0)" if RIPPLE_TO > RIPPLE_FROM else f"vdd vdd 0 dc {vdd}"}

* 2.0 GHz reference through 200 ohm, 15 ps edges
vin ref_src 0 pulse(0 {vdd} 200p 15p 15p {PERIOD / 2 - 15e-12:g} {PERIOD:g})
Rin ref_src ref 200

* the logic's flops: band held, vctrl preset to 0.6 vdd, armed, then released
{band_levels(band, vdd)}
vl0 level0 0 0
vl1 level1 0 {vdd}
varm arm 0 pwl(0 0 {ARM_AT:g} 0 {ARM_AT + 20e-12:g} {vdd})
vpre preset 0 pwl(0 {vdd} {RELEASE_AT:g} {vdd} {RELEASE_AT + 20e-12:g} 0)

Xdut ref phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 clk_logic band0 band1 band2 band3
+ preset level0 level1 arm s2 s3 s5 s8 early late range_lo range_hi vdd 0 horvek_dll
{loads}

.control
set wr_vecnames
set wr_singlescale
save {probes}
tran {STEP} {STOP:g} 0 {STEP}
wrdata loop.dat {probes}
.endc
.end
""")
    return deck


def bits_at_lock(t, waves, vdd):
    """The retimed bits half a logic cycle after each clk_logic rise in the static window."""
    rises = measure.edge_times(t, waves["v(clk_logic)"], vdd, "rise")
    picks = [edge + 1e-9 for edge in rises if STATIC_FROM <= edge + 1e-9 <= STATIC_TO]
    if len(picks) < 4:
        raise ValueError(f"clk_logic gave {len(picks)} samples in the static window, 4 needed")
    read = {}
    for name in LOCK_BITS:
        levels = np.interp(picks, t, waves[f"v({name})"])
        if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
            raise ValueError(f"{name} sits between the rails at a sample: {levels}")
        read[name] = (levels > vdd / 2).astype(int)
    return read


def forced_run(band: int, frequency: float) -> None:
    """A forced band at another reference frequency, without the ripple part (a make target, not a row)."""
    global PERIOD, STATIC_FROM, STATIC_TO, RIPPLE_FROM, RIPPLE_TO, STOP
    PERIOD = 1 / frequency
    STATIC_FROM = 24e-9
    STATIC_TO = STATIC_FROM + 32 * PERIOD
    RIPPLE_FROM = RIPPLE_TO = STATIC_TO
    STOP = STATIC_TO + 0.3e-9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, help="force this band and skip the search")
    parser.add_argument("--freq-ghz", type=float, help="reference frequency, with --band")
    args = parser.parse_args()
    if args.freq_ghz is not None and args.band is None:
        parser.error("--freq-ghz needs --band; the search runs at 2.0 GHz only")
    header, netlist, folder, vdd = environment()
    if args.band is not None:
        forced_run(args.band, (args.freq_ghz or 2.0) * 1e9)
        band = args.band
    else:
        band, trials = search(folder, header, netlist, vdd)
        for trial, delay in trials:
            print(f"search_band{trial}_ps = {delay * 1e12:.2f}")
    print(f"band = {band}")

    run_ngspice(loop_deck(folder, header, netlist, vdd, band))
    t, waves = measure.read_ngspice_wrdata(folder / "loop.dat", PROBES)

    ref_edges = measure.edge_times(t, waves["v(xdut.buf0)"], vdd, "rise")
    fb_edges = measure.edge_times(t, waves["v(phase8)"], vdd, "rise")
    fb_times, errors = measure.phase_error(ref_edges, fb_edges, PERIOD)
    after = fb_times > RELEASE_AT
    if not np.any(after):
        raise SystemExit("loopbench: no phase8 edge after the preset was released")
    opening = errors[after][0]

    window = (fb_times >= STATIC_FROM) & (fb_times < STATIC_TO)
    if np.count_nonzero(window) < 30:
        raise SystemExit(f"loopbench: {np.count_nonzero(window)} phase8 edges in the static window, 32 expected")
    static = measure.static_error(errors[window])
    wander = measure.peak_to_peak(errors[window])

    bits = bits_at_lock(t, waves, vdd)
    bits_ok = all(np.all(bits[name][-4:] == value) for name, value in LOCK_BITS.items())
    locked = int(wander * 1e12 < SETTLED_PP_PS and bits_ok)

    power = measure.power_mw(t, waves["i(vdd)"], vdd, STATIC_FROM, STATIC_TO)

    ripple = fb_edges[(fb_edges >= RIPPLE_FROM) & (fb_edges < RIPPLE_TO)]
    jitter = measure.peak_to_peak(measure.time_interval_error(ripple, PERIOD)) if RIPPLE_TO > RIPPLE_FROM else None

    vctrl = float(np.interp(STATIC_TO, t, waves["v(xdut.vctrl)"]))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime

    print(f"opening_error_ps = {opening * 1e12:.2f}")
    print(f"static_error_ps = {abs(static) * 1e12:.3f}")
    print(f"signed_error_ps = {static * 1e12:.3f}")
    print(f"wander_pp_ps = {wander * 1e12:.3f}")
    for name in LOCK_BITS:
        print(f"{name}_at_lock = {int(bits[name][-1])}")
    print(f"vctrl_at_lock_frac = {vctrl / vdd:.4f}")
    print(f"locked = {locked}")
    print(f"power_mw = {power:.4f}")
    if jitter is not None:
        print(f"jitter_pp_ps = {jitter * 1e12:.3f}")
    print(f"cpu_s = {usage:.1f}")


if __name__ == "__main__":
    main()
