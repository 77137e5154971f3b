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
# The band trials only compare a delay with T. At 4.7 ps band 10 read 484.60 ps at tt against
# 484.16 ps at 2.5 ps, in 13.0 CPU s against 19.4.
SEARCH_STEP = "4.7p"

# timeline of the loop run, in seconds and reference cycles
ARM_AT = 1.0e-9
RELEASE_AT = 2.05e-9
FIRST_EDGE = 200e-12
# Four logic cycles, the fewest the lock bits need. In this bench's run at ss (band 4) the first
# 16 cycles of the 32-cycle window read a static error of 0.302 ps against 0.306 ps and the same
# power (0.5803 mW).
STATIC_CYCLES = 16
RIPPLE = True

# Jitter is read over one ripple period after a lead-in, because the loop's answer to the
# ripple's onset lifts the first trough of the time-interval error. In this bench's run at tt
# (band 10) the first period from the onset read 7.06 ps pk-pk, the second 8.04 ps, and every
# period starting 2.5 to 20 ns after the onset 8.04 ps. The lead is five time constants of the
# slowest loop (ss, 35 to 40 MHz, about 4.5 ns), so under 1% of the onset transient is left.
RIPPLE_LEAD = 20e-9
RIPPLE_TIME = 1 / 50e6

# The loop has settled once its error has moved less than SETTLE_STEP_PS a cycle for
# SETTLE_QUIET cycles in a row, read once a cycle. SETTLE_CAP bounds the run when it never does.
SETTLE_STEP_PS = 0.25
SETTLE_QUIET = 4
SETTLE_CAP = 60

# the search decides at 0.58 vdd so the kept band locks inside the window, not at its 0.6 vdd edge
SEARCH_LEVEL = 0.58
# ladder level of the 0.64 vdd closing tap
CLOSING_LEVEL = 2

# a settled loop moves less than this over the static window
SETTLED_PP_PS = 3.0
PROBES = ["v(ref)", "v(xdut.buf0)", "v(phase8)", "v(xdut.vctrl)", "v(clk_logic)", "v(s2)", "v(s3)", "v(s5)", "v(s8)",
          "v(early)", "v(late)", "v(range_lo)", "v(range_hi)", "i(vdd)"]
LOCK_BITS = {"s2": 0, "s3": 0, "s5": 1, "early": 0, "late": 0, "range_lo": 0, "range_hi": 0}


def band_params(band: int) -> str:
    """The line fixture's band parameters b0 to b3."""
    return " ".join(f"b{bit}={(band >> bit) & 1}" for bit in range(4))


def environment(bench: str = "loop"):
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        sys.exit(f"{bench}: {', '.join(missing)} not set; run it through 'signoff sim signoff/horvek.toml {bench}'")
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


def line_head(header: Path, netlist: Path) -> str:
    """Models, cells and the line fixture, for decks of the line alone."""
    return "\n".join([
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/benches/line_fixture.inc"',
    ])


def line_delay(folder: Path, header: Path, netlist: Path, vdd: float, band: int) -> float:
    """Delay of the line from buf0 to phase8, running at the reference, vctrl held at the search tap (0.58 vdd).

    A line that has run for a few cycles is a few percent faster than one that sees its first edge, so the
    trial reads the sixth edge, as the sense flops would.
    """
    deck = folder / f"search_band{band}.sp"
    deck.write_text(f"""* Horvek band trial {band}
{line_head(header, netlist)}
.param vc={SEARCH_LEVEL} tref={PERIOD:g} {band_params(band)}
.control
tran {SEARCH_STEP} {0.1e-9 + 5 * PERIOD + 1.6e-9:g} 0 {SEARCH_STEP}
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


def first_settle_check() -> float:
    """Half a cycle after the first reference edge that follows the release."""
    return FIRST_EDGE + PERIOD / 2 + PERIOD * float(np.ceil((RELEASE_AT - FIRST_EDGE) / PERIOD))


def macro_netlist(title, header, netlist, vdd, band, period, level, arm_at, release_at, ripple=False) -> str:
    """The whole macro with the logic's flops as sources: band held, vctrl preset to a ladder tap, armed, then released."""
    if ripple:
        # the sine's 1 s delay keeps the ripple off until the control block moves it
        supply = (f"* supply, its 10 mV pk-pk 50 MHz ripple started by the control block after the static window\n"
                  f"vdd vdd 0 dc {vdd} sin({vdd} 5m 50meg 1 0 0)")
    else:
        supply = f"vdd vdd 0 {vdd}"
    loads = "\n".join(f"Cl{k} phase{k} 0 {{20f*cap_scale}}" for k in range(1, 9))
    return f"""* {title}
{head(header, netlist)}

{supply}

* reference through 200 ohm, 15 ps edges
vin ref_src 0 pulse(0 {vdd} {FIRST_EDGE:g} 15p 15p {period / 2 - 15e-12:g} {period:g})
Rin ref_src ref 200

* the logic's flops
{band_levels(band, vdd)}
vl0 level0 0 {vdd * (level & 1):g}
vl1 level1 0 {vdd * (level >> 1 & 1):g}
varm arm 0 pwl(0 0 {arm_at:g} 0 {arm_at + 20e-12:g} {vdd})
vpre preset 0 pwl(0 {vdd} {release_at:g} {vdd} {release_at + 20e-12:g} 0)

Xdut ref phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 clk_logic band0 band1 band2 band3
+ preset level0 level1 arm s2 s3 s5 s8 early late range_lo range_hi vdd 0 horvek_dll

* receiver loads, scaled by cap_scale as in the line fixture
{loads}
"""


def loop_deck(folder, header, netlist, vdd, band) -> Path:
    deck = folder / "loop.sp"
    probes = " ".join(PROBES)
    first_check = first_settle_check()
    ripple_time = RIPPLE_LEAD + RIPPLE_TIME if RIPPLE else 0.0
    longest = first_check + (SETTLE_CAP + STATIC_CYCLES) * PERIOD + ripple_time + 1e-9
    if RIPPLE:
        ripple_start = f"alter @vdd[sin] = [ {vdd} 5m 50meg $&ripple_from 0 0 ]"
    else:
        ripple_start = "* no ripple in this run"
    title = f"Horvek closed loop, band {band}, from the fast edge, armed"
    deck.write_text(f"""{macro_netlist(title, header, netlist, vdd, band, PERIOD, CLOSING_LEVEL, ARM_AT, RELEASE_AT, True)}
.control
set wr_vecnames
set wr_singlescale
save {probes}
let period = {PERIOD:g}
let half = {vdd / 2:g}
let tolerance = {SETTLE_STEP_PS * 1e-12:g}
let check = {first_check:g}
let cycle = 0
let quiet = 0
let settled = 0
let previous = 0

* Settling. The run stops half a cycle after each reference edge, reads the error of the
* last phase8 edge against the buffered reference one period earlier, and goes on.
stop when time > $&check
tran {STEP} {longest:g} 0 {STEP}
while (settled = 0) & (cycle lt {SETTLE_CAP})
  let fb_edge = -1
  let ref_edge = -1
  meas tran fb_edge when v(phase8)=$&half rise=LAST
  let search_from = fb_edge - 1.5*period
  meas tran ref_edge when v(xdut.buf0)=$&half rise=1 td=$&search_from
  if (fb_edge lt 0) | (ref_edge lt 0)
    echo "Error: no phase8 or buf0 edge read at settle cycle $&cycle"
    quit
  end
  let error = fb_edge - ref_edge - period
  echo "cycle_error $&cycle $&error"
  if (cycle gt 0) & (abs(error - previous) lt tolerance)
    let quiet = quiet + 1
  else
    let quiet = 0
  end
  if quiet ge {SETTLE_QUIET}
    let settled = 1
  else
    let previous = error
    let cycle = cycle + 1
    let check = check + period
    delete all
    stop when time > $&check
    resume
  end
end
echo "settled_run = $&settled"
echo "settle_cycle_run = $&cycle"
echo "static_from_run = $&check"

* static window, then the ripple
let ripple_from = check + {STATIC_CYCLES}*period
{ripple_start}
let stop_at = ripple_from + {ripple_time:g} + 0.3e-9
echo "ripple_from_run = $&ripple_from"
delete all
stop when time > $&stop_at
resume
wrdata loop.dat {probes}
.endc
.end
""")
    return deck


def run_marks(text: str) -> dict:
    """The settling decision that the loop deck printed."""
    marks = {}
    for name in ("settled_run", "settle_cycle_run", "static_from_run", "ripple_from_run"):
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(found) != 1:
            raise ValueError(f"the loop run printed {name} {len(found)} times, once expected")
        marks[name] = float(found[0])
    return marks


def bits_at_lock(t, waves, vdd, start, stop):
    """The retimed bits half a logic cycle after each clk_logic rise between start and stop."""
    rises = measure.edge_times(t, waves["v(clk_logic)"], vdd, "rise")
    picks = [edge + 1e-9 for edge in rises if start <= edge + 1e-9 <= stop]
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
    global PERIOD, RIPPLE
    PERIOD = 1 / frequency
    RIPPLE = False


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

    marks = run_marks(run_ngspice(loop_deck(folder, header, netlist, vdd, band)))
    t, waves = measure.read_ngspice_wrdata(folder / "loop.dat", PROBES)

    ref_edges = measure.edge_times(t, waves["v(xdut.buf0)"], vdd, "rise")
    fb_edges = measure.edge_times(t, waves["v(phase8)"], vdd, "rise")
    fb_times, errors = measure.phase_error(ref_edges, fb_edges, PERIOD)
    after = fb_times > RELEASE_AT
    if not np.any(after):
        raise SystemExit("loopbench: no phase8 edge after the preset was released")
    opening = errors[after][0]

    # The record must agree with the settling decision taken during the run. One cycle either
    # way is allowed, because a step right at the threshold can read differently in the two.
    settled = bool(marks["settled_run"])
    settle_cycle = int(marks["settle_cycle_run"])
    checked = errors[fb_times > first_settle_check() - PERIOD]
    found = measure.settle_cycle(checked, SETTLE_STEP_PS * 1e-12, SETTLE_QUIET)
    if settled and (found is None or abs(found - settle_cycle) > 1):
        raise SystemExit(f"loopbench: the run settled at cycle {settle_cycle}, the record at {found}")

    static_from = marks["static_from_run"]
    static_to = static_from + STATIC_CYCLES * PERIOD
    window = (fb_times >= static_from) & (fb_times < static_to)
    if np.count_nonzero(window) < STATIC_CYCLES - 2:
        raise SystemExit(f"loopbench: {np.count_nonzero(window)} phase8 edges in the static window, "
                         f"{STATIC_CYCLES} expected")
    static = measure.static_error(errors[window])
    wander = measure.peak_to_peak(errors[window])

    bits = bits_at_lock(t, waves, vdd, static_from, static_to)
    bits_ok = all(np.all(bits[name][-4:] == value) for name, value in LOCK_BITS.items())
    locked = int(settled and wander * 1e12 < SETTLED_PP_PS and bits_ok)

    power = measure.power_mw(t, waves["i(vdd)"], vdd, static_from, static_to)

    jitter = None
    if RIPPLE:
        ripple_from = marks["ripple_from_run"]
        if abs(ripple_from - static_to) > PERIOD / 100:
            raise SystemExit("loopbench: the ripple did not start at the end of the static window")
        start = ripple_from + RIPPLE_LEAD
        ripple = fb_edges[(fb_edges >= start) & (fb_edges < start + RIPPLE_TIME)]
        jitter = measure.peak_to_peak(measure.time_interval_error(ripple, PERIOD))

    vctrl = float(np.interp(static_to, t, waves["v(xdut.vctrl)"]))
    usage = sum(getattr(resource.getrusage(who), part) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
                for part in ("ru_utime", "ru_stime"))

    print(f"opening_error_ps = {opening * 1e12:.2f}")
    print(f"settle_cycles = {settle_cycle if settled else -1}")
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
