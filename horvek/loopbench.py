"""Closed-loop transistor bench: picks the band as the search would, then locks the whole macro."""

from __future__ import annotations

import argparse
import os
import re
import resource
import shutil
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
# ripple's onset lifts the first trough of the time-interval error. In this bench's run at ss
# (band 6, the slowest loop) a period starting 0 to 2 ns after the onset read 5.41 to 5.75 ps
# pk-pk, one starting 3.5 to 13.5 ns 6.16 ps and one starting 15 to 20 ns 5.92 ps. On the runs
# with a 6 ns lead every lead from 3.5 ns on read the same at tt, ss and ff, so 4 ns keeps half a
# nanosecond clear of the low readings. The rest of the onset makes it read up to 4% high at ss.
RIPPLE_LEAD = 4e-9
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
PROBES = ["v(ref)", "v(xdut.buf0)", "v(phase8)", "v(xdut.xline.tap8)", "v(xdut.vctrl)", "v(clk_logic)", "v(s2)", "v(s3)", "v(s5)", "v(s8)",
          "v(early)", "v(late)", "v(range_lo)", "v(range_hi)", "v(preset)", "v(arm)", "i(vdd)"]
LOGIC_PROBES = ["v(band0)", "v(band1)", "v(band2)", "v(band3)", "v(locked)", "v(search_fail)"]
LOCK_BITS = {"s2": 0, "s3": 0, "s5": 1, "early": 0, "late": 0, "range_lo": 0, "range_hi": 0}

# The harmonic case (band 15 closed at 2.4 GHz from the closing tap) runs a fixed number of reference
# cycles after the release, because the armed detector lengthens the line past 2 T, where the duty
# stage's latches stop and no phase8 edge is left to settle on. The logic's bits are read at every
# clk_logic cycle after the release, each beside the line's delay behind it, and judged as
# horvek_lockdet judges them: LOCK_SAMPLES in lock in a row set locked, LOSS_SAMPLES out of lock in
# a row clear it. From about NEAR_2T on, the latches stop.
HARMONIC_CYCLES = 80
NEAR_2T = 1.9
LOCK_SAMPLES = 8
LOSS_SAMPLES = 4
TAPS = [f"v(xdut.xline.tap{k})" for k in range(9)]
HARMONIC_PROBES = ["v(xdut.buf0)", "v(xdut.buf0s)", "v(phase8)", *TAPS, "v(xdut.vctrl)", "v(clk_logic)", "v(s2)",
                   "v(s3)", "v(s5)", "v(s8)", "v(early)", "v(late)", "v(range_lo)", "v(range_hi)", "v(preset)"]
HARMONIC_BITS = ("s2", "s3", "s5", "s8", "early", "late", "range_lo", "range_hi")

# the logic in the loop: horvek_ctrl in Icarus under d_cosim, clocked by the macro's clk_logic
LOGIC_WRAPPER = ROOT / "benches" / "loop_logic.sv"
# A short settle count keeps the run short. The logic judges the range flags no sooner than 16
# cycles after the release whatever SETTLE is, so range_hi, which reads 1 on the first two samples
# after the release while vctrl leaves the 0.64 vdd closing tap, does not step the band.
LOGIC_SETTLE = 4
# the logic releases the preset about 45 clk_logic rises (180 reference cycles) after time 0
RELEASE_POLL_FROM = 150
RELEASE_POLLS = 60
# the run waits for the logic's lock too, which comes 12 logic cycles after the release at best
LOGIC_SETTLE_CAP = 80
LOGIC_OUTPUTS = ["band0", "band1", "band2", "band3", "preset", "level0", "level1", "arm", "locked", "search_fail"]
LOGIC_INPUTS = ["clk_logic", "s2", "s3", "s5", "s8", "early", "late", "range_lo", "range_hi"]
MACRO_INPUTS = ["band0", "band1", "band2", "band3", "preset", "level0", "level1", "arm"]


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


def band_levels(band: int, vdd: float, prefix: str = "") -> str:
    return "\n".join(f"vb{bit} {prefix}band{bit} 0 {vdd * ((band >> bit) & 1):g}" for bit in range(4))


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


def compile_logic(folder: Path, band: int) -> Path:
    """horvek_ctrl and its bench wrapper for d_cosim, with the band and settle count built in."""
    if shutil.which("iverilog") is None:
        sys.exit("loopbench: iverilog not found; the loop bench runs the logic in Icarus")
    compiled = folder / "loop_logic.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        sys.exit("loopbench: no logic sources under rtl/")
    command = ["iverilog", "-g2012", "-o", str(compiled), f"-Phorvek_loop_logic.FORCED_BAND={band}",
               f"-Phorvek_loop_logic.SETTLE={LOGIC_SETTLE}", "-s", "horvek_loop_logic",
               str(LOGIC_WRAPPER), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "loop_logic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not compiled.exists():
        sys.exit(f"loopbench: iverilog failed on the loop logic; see {folder / 'loop_logic.log'}")
    return compiled


def logic_core(vdd: float, compiled: Path) -> str:
    """horvek_ctrl under d_cosim with its bridges; it reads clk_logic and the sense bits and drives logic_* nets."""
    inputs = " ".join("digital_" + name for name in LOGIC_INPUTS)
    outputs = " ".join("digital_" + name for name in LOGIC_OUTPUTS)
    driven = " ".join("logic_" + name for name in MACRO_INPUTS)
    return f"""* the logic: horvek_ctrl in Icarus, clocked by clk_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["{compiled}"] delay=20p
Alogic [{inputs}]
+ [{outputs}] loop_logic

* Bridges at the logic boundary only. Every delay is set because XSPICE defaults to 1 ns.
.model logic_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd:g} t_rise=20p t_fall=20p
Ain [{" ".join(LOGIC_INPUTS)}] [{inputs}] logic_in
Aout [{outputs}]
+ [{driven} locked search_fail] logic_out
Rprobe_locked locked 0 1e9
Rprobe_search_fail search_fail 0 1e9
"""


def driver_block(vdd: float) -> str:
    """The logic's output driver pair on every macro input, fed from the logic_* nets, and a flop input
    on every macro output that the logic reads."""
    drivers = "\n".join(f"Xdrive_{name} logic_{name} {name} vlogic 0 horvek_bench_driver" for name in MACRO_INPUTS)
    loads = "\n".join(f"Cflop_{name} {name} 0 0.6f\nCw_{name} {name} 0 {{cwire}}" for name in LOGIC_INPUTS)
    return f"""* logic supply, kept off vdd so power_mw counts the macro alone
vlogic vlogic 0 {vdd}

* every macro input seen through an inverter pair
.subckt horvek_bench_driver in out vlogic vss
* first stage small, its input edge needs no gain
Np1 mid in vlogic vlogic pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=176n pdej=176n
* four fins, a logic flop's output stage, for the band switch gates along the line
Np2 out mid vlogic vlogic pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
Nn2 out mid vss vss nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=284n pdej=284n
Cw1 mid vss {{cwire}}
Cw2 out vss {{cwire}}
.ends horvek_bench_driver
{drivers}

* a flop input on every macro output that the logic reads (0.6 fF, about an ASAP7 flop's D or clock pin)
{loads}
"""


def logic_block(vdd: float, compiled: Path) -> str:
    """The logic, the drivers into the macro pins and the loads on what it reads."""
    return f"""{logic_core(vdd, compiled)}
{driver_block(vdd)}"""


def first_settle_check() -> float:
    """Half a cycle after the first reference edge that follows the release."""
    return FIRST_EDGE + PERIOD / 2 + PERIOD * float(np.ceil((RELEASE_AT - FIRST_EDGE) / PERIOD))


def macro_netlist(title, header, netlist, vdd, band, period, level, arm_at, release_at, ripple=False,
                  driven=False) -> str:
    """The whole macro with the logic's flops as sources: band held, vctrl preset to a ladder tap, armed, then released.

    With driven, the sources feed the logic's output driver pair on its own supply, as in the run with the logic.
    """
    prefix = "logic_" if driven else ""
    controls = f"""* the logic's flops
{band_levels(band, vdd, prefix)}
vl0 {prefix}level0 0 {vdd * (level & 1):g}
vl1 {prefix}level1 0 {vdd * (level >> 1 & 1):g}
varm {prefix}arm 0 pwl(0 0 {arm_at:g} 0 {arm_at + 20e-12:g} {vdd})
vpre {prefix}preset 0 pwl(0 {vdd} {release_at:g} {vdd} {release_at + 20e-12:g} 0)"""
    if driven:
        controls += "\n\n" + driver_block(vdd)
    return macro_with(title, header, netlist, vdd, period, controls, ripple)


def macro_with(title, header, netlist, vdd, period, controls, ripple=False) -> str:
    """The whole macro with its reference, supply and receiver loads; controls drives band, level, arm and preset."""
    if ripple:
        # the sine's 1 s delay keeps the ripple off until the control block moves it
        supply = (f"* supply, its 10 mV pk-pk 50 MHz ripple started by the control block after the static window\n"
                  f"vdd vdd 0 dc {vdd} sin({vdd} 5m 50meg 1 0 0)")
    else:
        supply = f"vdd vdd 0 {vdd}"
    loads = "\n".join(f"Cl{k} phase{k} 0 {{20f*cap_scale}}" for k in range(1, 9))
    latches = " ".join(f"v(xdut.xline.q{k})=0 v(xdut.xline.xduty{k}.qn)={vdd:g}" for k in range(9))
    return f"""* {title}
{head(header, netlist)}

{supply}

* reference through 200 ohm, 15 ps edges
vin ref_src 0 pulse(0 {vdd} {FIRST_EDGE:g} 15p 15p {period / 2 - 15e-12:g} {period:g})
Rin ref_src ref 200

{controls}

Xdut ref phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 clk_logic band0 band1 band2 band3
+ preset level0 level1 arm s2 s3 s5 s8 early late range_lo range_hi vdd 0 horvek_dll

* receiver loads, scaled by cap_scale as in the line fixture
{loads}

* the duty stage's latches start cleared, as in the line fixture
.ic {latches}
"""


def loop_deck(folder, header, netlist, vdd, band, logic=None) -> Path:
    """The closed-loop deck. With logic (a compiled loop_logic.vvp) horvek_ctrl drives the macro, else sources do,
    both through the logic's output driver pair."""
    deck = folder / "loop.sp"
    probes = " ".join(PROBES + (LOGIC_PROBES if logic else []))
    if logic:
        first_check = FIRST_EDGE + PERIOD / 2 + RELEASE_POLL_FROM * PERIOD
        cap = LOGIC_SETTLE_CAP
        title = f"Horvek closed loop, band {band}, run by the logic from reset"
        controls = logic_block(vdd, logic)
        lock_test = """  let locked_now = -1
  meas tran locked_now find v(locked) at=$&check
  if locked_now lt -0.5
    echo "Error: locked not read at settle cycle $&cycle"
    quit
  end
  let waiting = 0
  if locked_now lt half
    let waiting = 1
  end"""
    else:
        first_check = first_settle_check()
        cap = SETTLE_CAP
        title = f"Horvek closed loop, band {band}, from the fast edge, armed"
        controls = None
        lock_test = "  let waiting = 0"
    ripple_time = RIPPLE_LEAD + RIPPLE_TIME if RIPPLE else 0.0
    longest = first_check + (RELEASE_POLLS + cap + STATIC_CYCLES) * PERIOD + ripple_time + 1e-9
    if RIPPLE:
        ripple_start = f"alter @vdd[sin] = [ {vdd} 5m 50meg $&ripple_from 0 0 ]"
    else:
        ripple_start = "* no ripple in this run"
    if controls is None:
        macro = macro_netlist(title, header, netlist, vdd, band, PERIOD, CLOSING_LEVEL, ARM_AT, RELEASE_AT, True,
                              driven=True)
    else:
        macro = macro_with(title, header, netlist, vdd, PERIOD, controls, True)
    deck.write_text(f"""{macro}
.control
set wr_vecnames
set wr_singlescale
save {probes}
let period = {PERIOD:g}
let half = {vdd / 2:g}
let tolerance = {SETTLE_STEP_PS * 1e-12:g}
let check = {first_check:g}
let polls = 0
let closed = 0
let cycle = 0
let quiet = 0
let settled = 0
let previous = 0

* Release. The run stops half a cycle after each reference edge until the preset reads low at
* that edge, so the first settle check follows the first reference edge of the closed loop.
* A released preset can read a few uV below ground, so only the -1 left by a failed meas is an error.
stop when time > $&check
tran {STEP} {longest:g} 0 {STEP}
while (closed = 0) & (polls lt {RELEASE_POLLS})
  let preset_at = -1
  let edge_at = check - 0.5*period
  meas tran preset_at find v(preset) at=$&edge_at
  if preset_at lt -0.5
    echo "Error: preset not read at poll $&polls"
    quit
  end
  if preset_at lt half
    let closed = 1
  else
    let polls = polls + 1
    let check = check + period
    delete all
    stop when time > $&check
    resume
  end
end
if closed = 0
  echo "Error: the preset was still high after $&polls polls"
  quit
end
echo "release_check_run = $&check"

* Settling. The run stops half a cycle after each reference edge, reads the error of the
* last phase8 edge against the buffered reference one period earlier, and goes on. A line that
* stops passing edges repeats its last error, so a cycle without a new phase8 edge is not quiet.
while (settled = 0) & (cycle lt {cap})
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
  let stalled = 0
  if fb_edge lt check - 2*period
    let stalled = 1
  end
  if (cycle gt 0) & (stalled = 0) & (abs(error - previous) lt tolerance)
    let quiet = quiet + 1
  else
    let quiet = 0
  end
{lock_test}
  if (quiet ge {SETTLE_QUIET}) & (waiting = 0)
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
    for name in ("release_check_run", "settled_run", "settle_cycle_run", "static_from_run", "ripple_from_run"):
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(found) != 1:
            raise ValueError(f"the loop run printed {name} {len(found)} times, once expected")
        marks[name] = float(found[0])
    return marks


def bits_at_lock(t, waves, vdd, start, stop, names=tuple(LOCK_BITS)):
    """The retimed bits half a logic cycle (two reference periods) after each clk_logic rise between start and stop."""
    rises = measure.edge_times(t, waves["v(clk_logic)"], vdd, "rise")
    picks = [edge + 2 * PERIOD for edge in rises if start <= edge + 2 * PERIOD <= stop]
    if len(picks) < 4:
        raise ValueError(f"clk_logic gave {len(picks)} samples in the static window, 4 needed")
    read = {}
    for name in names:
        levels = np.interp(picks, t, waves[f"v({name})"])
        if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
            raise ValueError(f"{name} sits between the rails at a sample: {levels}")
        read[name] = (levels > vdd / 2).astype(int)
    return read


def logic_events(t, waves, vdd, probe_at):
    """When the logic closed the loop and set locked, and what it drove at probe_at (the end of the static window)."""
    falls = measure.crossings(t, waves["v(preset)"], vdd / 2, "fall", minimum=0)
    if len(falls) == 0:
        raise ValueError("preset never fell: the logic did not close the loop")
    release = float(falls[0])
    arms = measure.crossings(t, waves["v(arm)"], vdd / 2, "rise", minimum=0)
    if len(arms) == 0 or arms[0] > release:
        raise ValueError("arm did not rise before the preset was released")
    read = {}
    for name in ("locked", "search_fail", "band0", "band1", "band2", "band3"):
        level = float(np.interp(probe_at, t, waves[f"v({name})"]))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise ValueError(f"{name} sits between the rails at {probe_at:.4g} s: {level:.3f} V")
        read[name] = int(level > vdd / 2)
    rises = measure.crossings(t, waves["v(locked)"], vdd / 2, "rise", minimum=0)
    rises = rises[rises > release]
    return {
        "release": release,
        "arm": float(arms[0]),
        "closes": len(falls),
        "lock": float(rises[0]) if len(rises) else None,
        "locked": read["locked"],
        "search_fail": read["search_fail"],
        "band": sum(read[f"band{bit}"] << bit for bit in range(4)),
    }


def record_settled(fb_times, errors, decided_at: float, window_end: float, period: float, spread: float) -> str:
    """Why the record does not bear out the run's settling decision, or "" when it does.

    At its last settle check (decided_at, where the static window starts) the run read the last
    phase8 edge before it. From that edge to the end of the static window the recorded error
    must stay within spread peak to peak, so the static figure is the value the loop had settled at.
    """
    times = np.asarray(fb_times, dtype=float)
    values = np.asarray(errors, dtype=float)
    if times.size == 0 or times.size != values.size:
        return f"holds {times.size} phase8 edges against {values.size} errors"
    read = np.flatnonzero((times > decided_at - 1.5 * period) & (times <= decided_at))
    if read.size == 0:
        return f"has no phase8 edge in the period before the check at {decided_at * 1e9:.3f} ns"
    after = values[read[-1]:][times[read[-1]:] < window_end]
    expected = int(round((window_end - decided_at) / period))
    if after.size < expected - 1:
        return f"has {after.size - 1} phase8 edges in the static window, {expected} expected"
    moved = float(after.max() - after.min())
    if moved >= spread:
        return (f"moves {moved * 1e12:.2f} ps from the edge that the run read last to the end of the static window, "
                f"{spread * 1e12:.2f} ps allowed")
    return ""


def ripple_jitter(fb_edges, ripple_from: float, lead: float | None = None) -> float:
    """Peak-to-peak time-interval error of phase8 over one ripple period that starts `lead` after the ripple."""
    start = ripple_from + (RIPPLE_LEAD if lead is None else lead)
    edges = np.asarray(fb_edges, dtype=float)
    edges = edges[(edges >= start) & (edges < start + RIPPLE_TIME)]
    expected = int(round(RIPPLE_TIME / PERIOD))
    if edges.size < expected - 1:
        raise ValueError(f"{edges.size} phase8 edges in the ripple window, {expected} expected")
    return measure.peak_to_peak(measure.time_interval_error(edges, PERIOD))


def harmonic_deck(folder, header, netlist, vdd, band) -> Path:
    """The macro at a forced band from the closing tap, armed and released, run for HARMONIC_CYCLES with no settling."""
    deck = folder / "harmonic.sp"
    probes = " ".join(HARMONIC_PROBES)
    stop = first_settle_check() + HARMONIC_CYCLES * PERIOD
    title = f"Horvek harmonic case, band {band} at {1e-9 / PERIOD:.3g} GHz, from the closing tap, armed"
    macro = macro_netlist(title, header, netlist, vdd, band, PERIOD, CLOSING_LEVEL, ARM_AT, RELEASE_AT, driven=True)
    deck.write_text(f"""{macro}
.control
set wr_vecnames
set wr_singlescale
save {probes}
tran {STEP} {stop:g} 0 {STEP}
wrdata harmonic.dat {probes}
.endc
.end
""")
    return deck


def in_lock(bits) -> np.ndarray:
    """The logic's in-lock decode of every sample: not s2, not s3, s5, and no window or range flag."""
    return np.all([np.asarray(bits[name]) == value for name, value in LOCK_BITS.items()], axis=0)


def logic_catches(lock_reads) -> bool:
    """Whether horvek_lockdet ends these samples without lock, whether it held lock before them or not.

    Unlocked, LOCK_SAMPLES in lock in a row set locked. Locked, LOSS_SAMPLES out of lock in a row clear it.
    """
    reads = np.asarray(lock_reads, dtype=bool)
    if reads.size < LOCK_SAMPLES:
        raise ValueError(f"{reads.size} samples, {LOCK_SAMPLES} needed")
    for locked in (False, True):
        good = bad = 0
        for read in reads:
            good = good + 1 if read else 0
            bad = 0 if read else bad + 1
            if not locked and good >= LOCK_SAMPLES:
                locked, bad = True, 0
            elif locked and bad >= LOSS_SAMPLES:
                locked, good = False, 0
        if locked:
            return False
    return True


def line_delays(t, waves, vdd, period):
    """Arrival at tap 8 and delay in periods, tap 0 to tap 8, of every edge that passed the whole line."""
    edges = [measure.edge_times(t, waves[tap], vdd, "rise") for tap in TAPS]
    # a stage takes well under half a period, and the next edge comes a period later
    chain = measure.follow_edges(edges, 0.6 * period)
    whole = np.all(np.isfinite(chain), axis=1)
    if not np.any(whole):
        raise ValueError("no edge passed from tap 0 to tap 8")
    return chain[whole, 8], (chain[whole, 8] - chain[whole, 0]) / period


def delay_at_samples(clock_rises, sense_edges, arrivals, periods) -> np.ndarray:
    """The line's delay, in periods, behind the bits that each clk_logic rise retimes: that of the last
    edge to reach tap 8 before the buf0s edge on which the sense flops took them (NaN before any)."""
    sense = np.asarray(sense_edges, dtype=float)
    arrivals = np.asarray(arrivals, dtype=float)
    delays = np.full(len(clock_rises), np.nan)
    for index, rise in enumerate(clock_rises):
        taken = sense[sense < rise]
        if taken.size == 0:
            continue
        passed = np.flatnonzero(arrivals <= taken[-1])
        if passed.size:
            delays[index] = periods[passed[-1]]
    return delays


def longest_gap(edges, start: float) -> float:
    """Longest time between rising edges from start on, counting from start to the first."""
    edges = np.asarray(edges, dtype=float)
    edges = np.concatenate(([start], edges[edges > start]))
    return float(np.diff(edges).max()) if edges.size > 1 else float("inf")


def harmonic_run(folder, header, netlist, vdd, band) -> None:
    """The harmonic case on transistors: how long the line grows, and what the logic reads on its way."""
    run_ngspice(harmonic_deck(folder, header, netlist, vdd, band))
    t, waves = measure.read_ngspice_wrdata(folder / "harmonic.dat", HARMONIC_PROBES)
    try:
        releases = measure.crossings(t, waves["v(preset)"], vdd / 2, "fall", minimum=0)
        if releases.size == 0:
            raise ValueError("the preset was never released")
        release = float(releases[0])
        bits = bits_at_lock(t, waves, vdd, release, t[-1], HARMONIC_BITS)
        rises = measure.edge_times(t, waves["v(clk_logic)"], vdd, "rise")
        rises = rises[(rises + 2 * PERIOD >= release) & (rises + 2 * PERIOD <= t[-1])]
        arrivals, periods = line_delays(t, waves, vdd, PERIOD)
        delays = delay_at_samples(rises, measure.edge_times(t, waves["v(xdut.buf0s)"], vdd, "rise"), arrivals,
                                  periods)
        reads = in_lock(bits)
        caught = logic_catches(reads)
    except (ValueError, KeyError) as error:
        raise SystemExit(f"loopbench: harmonic case: {error}") from None
    near = delays >= NEAR_2T
    if not np.any(near):
        raise SystemExit(f"loopbench: harmonic case: the line was under {NEAR_2T} T behind every sample of the "
                         f"logic's bits (at most {np.nanmax(delays):.2f} T), so the run shows nothing near 2 T")

    for rise, delay, *levels in zip(rises, delays, *(bits[name] for name in HARMONIC_BITS)):
        read = ", ".join(f"{name} {level}" for name, level in zip(HARMONIC_BITS, levels))
        print(f"sample at {rise * 1e9:.2f} ns: line {delay:.2f} T, {read}")
    usage = sum(getattr(resource.getrusage(who), part) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
                for part in ("ru_utime", "ru_stime"))
    print(f"line_periods_max = {periods.max():.3f}")
    print(f"line_periods_end = {periods[-1]:.3f}")
    print(f"vctrl_end_frac = {float(waves['v(xdut.vctrl)'][-1]) / vdd:.4f}")
    for node, name in (("v(xdut.buf0)", "buf0"), ("v(phase8)", "phase8"), ("v(xdut.buf0s)", "buf0s")):
        gap = longest_gap(measure.crossings(t, waves[node], vdd / 2, "rise", minimum=0), release)
        print(f"{name}_gap_ns = {gap * 1e9:.2f}")
    print(f"samples = {len(reads)}")
    print(f"in_lock_reads = {int(np.sum(reads))}")
    print(f"near_2t_samples = {int(np.sum(near))}")
    print(f"near_2t_s2_reads = {int(np.sum(bits['s2'][near]))}")
    print(f"near_2t_s3_reads = {int(np.sum(bits['s3'][near]))}")
    print(f"near_2t_in_lock_reads = {int(np.sum(reads[near]))}")
    for name in HARMONIC_BITS:
        print(f"{name}_end = {int(bits[name][-1])}")
    print(f"caught = {int(caught)}")
    print(f"cpu_s = {usage:.1f}")


def forced_run(band: int, frequency: float) -> None:
    """A forced band at another reference frequency, without the ripple part (a make target, not a row)."""
    global PERIOD, RIPPLE
    PERIOD = 1 / frequency
    RIPPLE = False


def with_seed(deck: Path, seed: int | None, netlist: Path) -> Path:
    """The loop deck with the macro flattened and one mismatch seed's threshold shifts on every
    device, drawn by the mismatch bench's rule from the device's name inside the macro."""
    if seed is None:
        return deck
    from horvek import mismatch

    lines = deck.read_text().splitlines()
    starts = [number for number, line in enumerate(lines) if line.lower().startswith("xdut ")]
    if len(starts) != 1:
        sys.exit(f"loopbench: {len(starts)} instances of the macro in {deck.name}, one expected")
    start = end = starts[0]
    while end + 1 < len(lines) and lines[end + 1].startswith("+"):
        end += 1
    instance = " ".join([lines[start]] + [line[1:] for line in lines[start + 1:end + 1]]).lower()
    try:
        others, devices = mismatch.flatten([" ".join(instance.split())], mismatch.read_cells(netlist))
        shifts = mismatch.threshold_shifts(devices, seed, prefix="xdut.")
    except ValueError as error:
        sys.exit(f"loopbench: seed {seed}: {error}")
    flat = mismatch.flat_netlist(others, devices, shifts)
    lines[start:end + 1] = [f"* horvek_dll flattened with the threshold shifts of mismatch seed {seed}", flat.rstrip()]
    deck.write_text("\n".join(lines) + "\n")
    return deck


def lock_only() -> None:
    """Lock, static error and power without the ripple part, for a row that reads only those."""
    global RIPPLE
    RIPPLE = False


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int, default=os.environ.get("HORVEK_LOOP_BAND") or None,
                        help="force this band and skip the search (or HORVEK_LOOP_BAND)")
    parser.add_argument("--freq-ghz", type=float, help="reference frequency, with --band")
    parser.add_argument("--logic", action="store_true",
                        help="run horvek_ctrl from reset in the loop (d_cosim), forced to the band, instead of sources")
    parser.add_argument("--seed", type=int, default=os.environ.get("HORVEK_LOOP_SEED") or None,
                        help="threshold shifts of this mismatch seed on every device of the macro (or HORVEK_LOOP_SEED)")
    parser.add_argument("--no-ripple", action="store_true", help="stop after the static window, with no jitter figure")
    parser.add_argument("--harmonic", action="store_true",
                        help="with --band: run a fixed time after the release and print what the logic reads at the end")
    args = parser.parse_args()
    if args.freq_ghz is not None and args.band is None:
        parser.error("--freq-ghz needs --band; the search runs at 2.0 GHz only")
    if args.harmonic and (args.band is None or args.logic or args.seed is not None):
        parser.error("--harmonic needs --band and runs with neither --logic nor --seed")
    header, netlist, folder, vdd = environment()
    if args.no_ripple:
        lock_only()
    if args.band is not None:
        forced_run(args.band, (args.freq_ghz or 2.0) * 1e9)
        band = args.band
    else:
        band, trials = search(folder, header, netlist, vdd)
        for trial, delay in trials:
            print(f"search_band{trial}_ps = {delay * 1e12:.2f}")
    print(f"band = {band}")
    if args.harmonic:
        harmonic_run(folder, header, netlist, vdd, band)
        return
    logic = compile_logic(folder, band) if args.logic else None

    marks = run_marks(run_ngspice(with_seed(loop_deck(folder, header, netlist, vdd, band, logic), args.seed, netlist)))
    t, waves = measure.read_ngspice_wrdata(folder / "loop.dat", PROBES + (LOGIC_PROBES if logic else []))

    ref_edges = measure.edge_times(t, waves["v(xdut.buf0)"], vdd, "rise")
    fb_edges = measure.edge_times(t, waves["v(phase8)"], vdd, "rise")

    # The armed detector takes phase8's first edge as feedback, so it must be tap 8's first edge
    # through its latch and not a latch that started set.
    try:
        first_lag = measure.opening_lag(measure.edge_times(t, waves["v(xdut.xline.tap8)"], vdd, "rise"), fb_edges,
                                        PERIOD / 4)
    except ValueError as error:
        raise SystemExit(f"loopbench: phase8's first edge is not tap 8's: {error}") from None
    fb_times, errors = measure.phase_error(ref_edges, fb_edges, PERIOD)
    releases = measure.crossings(t, waves["v(preset)"], vdd / 2, "fall", minimum=0)
    if len(releases) == 0:
        raise SystemExit("loopbench: the preset was never released")
    after = fb_times > releases[0]
    if not np.any(after):
        raise SystemExit("loopbench: no phase8 edge after the preset was released")
    opening = errors[after][0]

    # The record must bear out the settling decision taken during the run: from the edge that
    # the run read last the error holds still through the static window. The index of the first
    # quiet cycle is not compared, because on a slow decay the change per cycle sits near the
    # quiet tolerance for several cycles and the two reads of it differ.
    settled = bool(marks["settled_run"])
    settle_cycle = int(marks["settle_cycle_run"])
    static_from = marks["static_from_run"]
    static_to = static_from + STATIC_CYCLES * PERIOD
    if settled:
        problem = record_settled(fb_times, errors, static_from, static_to, PERIOD, SETTLED_PP_PS * 1e-12)
        if problem:
            raise SystemExit(f"loopbench: the run settled at cycle {settle_cycle}, but the record {problem}")

    window = (fb_times >= static_from) & (fb_times < static_to)
    if np.count_nonzero(window) < STATIC_CYCLES - 2:
        raise SystemExit(f"loopbench: {np.count_nonzero(window)} phase8 edges in the static window, "
                         f"{STATIC_CYCLES} expected")
    static = measure.static_error(errors[window])
    wander = measure.peak_to_peak(errors[window])

    bits = bits_at_lock(t, waves, vdd, static_from, static_to)
    bits_ok = all(np.all(bits[name][-4:] == value) for name, value in LOCK_BITS.items())
    locked = int(settled and wander * 1e12 < SETTLED_PP_PS and bits_ok)

    events = None
    if logic:
        events = logic_events(t, waves, vdd, static_to)
        locked = int(locked and events["locked"] and not events["search_fail"] and events["closes"] == 1)

    power = measure.power_mw(t, waves["i(vdd)"], vdd, static_from, static_to)

    jitter = None
    if RIPPLE:
        ripple_from = marks["ripple_from_run"]
        if abs(ripple_from - static_to) > PERIOD / 100:
            raise SystemExit("loopbench: the ripple did not start at the end of the static window")
        try:
            jitter = ripple_jitter(fb_edges, ripple_from)
        except ValueError as error:
            raise SystemExit(f"loopbench: {error}") from None

    vctrl = float(np.interp(static_to, t, waves["v(xdut.vctrl)"]))
    usage = sum(getattr(resource.getrusage(who), part) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
                for part in ("ru_utime", "ru_stime"))

    print(f"first_feedback_lag_ps = {first_lag * 1e12:.2f}")
    print(f"opening_error_ps = {opening * 1e12:.2f}")
    print(f"settle_cycles = {settle_cycle if settled else -1}")
    print(f"static_error_ps = {abs(static) * 1e12:.3f}")
    print(f"signed_error_ps = {static * 1e12:.3f}")
    print(f"wander_pp_ps = {wander * 1e12:.3f}")
    for name in LOCK_BITS:
        print(f"{name}_at_lock = {int(bits[name][-1])}")
    print(f"vctrl_at_lock_frac = {vctrl / vdd:.4f}")
    if events:
        print(f"release_ns = {events['release'] * 1e9:.2f}")
        print(f"logic_closes = {events['closes']}")
        print(f"lock_time_ns = {(events['lock'] - events['release']) * 1e9 if events['lock'] else -1:.2f}")
        print(f"rtl_locked = {events['locked']}")
        print(f"rtl_search_fail = {events['search_fail']}")
        print(f"rtl_band = {events['band']}")
    print(f"locked = {locked}")
    print(f"power_mw = {power:.4f}")
    if jitter is not None:
        print(f"jitter_pp_ps = {jitter * 1e12:.3f}")
    print(f"cpu_s = {usage:.1f}")


if __name__ == "__main__":
    main()
