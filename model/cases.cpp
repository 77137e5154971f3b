// Self-checking cases of the rtl bench: the Verilated logic around the loop model
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <functional>
#include <string>
#include <tuple>
#include <vector>

#include "horvek_bench.h"
#include "horvek_cases.h"

namespace horvek {

namespace {

// limits of every case
constexpr long kLockCycles = 800;
constexpr long kRampCycles = 20000;
constexpr double kErrorLimit = 8e-12;
constexpr double kUnreachableMargin = 10e-12;
constexpr double kResetHold = 2e-6;

// the logic's counts, in logic cycles, as the register map gives them
constexpr long kLogic = 4;  // reference cycles a logic cycle
constexpr long kInit = 8;
constexpr long kSearchLongest = 60;
constexpr long kCloseArm = 9;
constexpr long kWaitLimit = 512;
constexpr long kRetry = 768;
constexpr long kSteps = 4;
constexpr long kRestarts = 4;
constexpr long kHeld = 1024;
constexpr long kLossSamples = 4;
constexpr long kSettleReset = 32;
constexpr long kHarmonicSamples = 8;
constexpr double kLatchStop = 1.75;  // line over T past which the harness stops the pump
constexpr long kRetryCycles = kLogic * kRetry;

// one restart without lock and without band steps, and the bound from the start of a sequence to
// search_fail or relock_fail when lock never comes (range steps and one retry included)
long restart_cycles(long settle) { return kInit + kSearchLongest + kCloseArm + settle + kWaitLimit; }
long failure_bound(long settle) {
    long attempt = kInit + kSearchLongest + (kSteps + 1) * (kCloseArm + settle + kWaitLimit);
    return (kRestarts + 1) * attempt + kRetry;
}

struct Outcome {
    bool pass;
    std::string detail;
};

using Named = std::pair<const char*, double>;

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...) {
    char text[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

// The band the search must keep: the slowest that reads short with vctrl held at the search tap,
// taken from the model's own sense flops (so the sense offset counts)
int expected_band(const Params& params, double period, double temperature) {
    int kept = -1;
    for (int band = 0; band < kBands; ++band) {
        Loop probe(params);
        probe.temperature = temperature;
        probe.period = period;
        probe.controls = {band, true, 3, false};
        probe.start(params.ladder[3], true);
        probe.step();
        const Sense& bits = probe.sense;
        if (!bits.s2 && !bits.s3 && (!bits.s5 || bits.s8)) kept = band;
    }
    return kept;
}

// A bench run that remembers what the logic ever reported
class Run {
public:
    Run(const Params& params, double frequency, double temperature = NAN) : bench(params, frequency, true) {
        bench.loop.temperature = std::isnan(temperature) ? params.temp : temperature;
    }

    void reset_start() {
        start_in_reset(bench);
        advance(kResetCycles);
        bench.set_reset(false);
    }

    // Forces a band once the logic is out of reset; the soft reset in the same write restarts the
    // sequence with it.
    void force(int band) {
        advance(12);
        bench.write(kCtrl, kSoftReset | kAutoRelock | kForceBand | kTrackEnable | forced_band(band));
    }

    void advance(long count, const std::function<bool()>& stop = nullptr) {
        for (long i = 0; i < count; ++i) {
            bench.cycle();
            if (bench.locked) {
                ever_locked = true;
                if (lock_cycle < 0) lock_cycle = bench.loop.cycle;
            } else {
                if (lock_cycle >= 0) ++lock_losses;
                lock_cycle = -1;
            }
            if (fail_cycle < 0 && (bench.search_fail || (bench.status() & kRelockFail))) fail_cycle = bench.loop.cycle;
            const Controls& in = bench.loop.controls;
            mid_rail = (in.preset && in.level == 1 && fail_cycle < 0) ? mid_rail + 1 : 0;
            longest_mid_rail = std::max(longest_mid_rail, mid_rail);
            if (bench.loop.controls.arm && closed_band < 0) closed_band = bench.loop.controls.band;
            if (bench.loop.controls.arm && !armed) ++closes;
            if (!bench.loop.controls.preset && preset) release_cycle = bench.loop.cycle;
            armed = bench.loop.controls.arm;
            preset = bench.loop.controls.preset;
            if (bench.loop.controls.band != last_band) ++band_changes;
            last_band = bench.loop.controls.band;
            if (stop && stop()) return;
        }
    }

    // T inside the band's delay over the comparator window
    bool band_in_range() const {
        const Loop& loop = bench.loop;
        int band = loop.controls.band;
        double fast = loop.delay(band, loop.params().comp_hi) * loop.delay_scale;
        double slow = loop.delay(band, loop.params().comp_lo) * loop.delay_scale;
        return fast <= loop.period && loop.period <= slow;
    }

    // locked now, band in range, small error
    Outcome locked_well(const std::string& prefix) const {
        const Loop& loop = bench.loop;
        std::string detail = format("%slocked %d at cycle %ld, band %d, vctrl %.3f V, error %.2f ps", prefix.c_str(),
                                    bench.locked, lock_cycle, loop.controls.band, loop.vctrl, loop.error * 1e12);
        bool pass = bench.locked && band_in_range() && std::fabs(loop.error) < kErrorLimit && !bench.search_fail;
        if (bench.locked && !band_in_range()) detail += ", band does not reach T in the window";
        return {pass, detail};
    }

    // as locked_well, and the search closed the loop on the band it must keep
    Outcome searched_well(const std::string& prefix) const {
        const Loop& loop = bench.loop;
        int expected = expected_band(loop.params(), loop.period, loop.temperature);
        Outcome outcome = locked_well(prefix + format("search kept %d (expected %d), ", closed_band, expected));
        outcome.pass = outcome.pass && closed_band == expected;
        return outcome;
    }

    Bench bench;
    bool ever_locked = false;
    long lock_cycle = -1;
    int closed_band = -1;
    int last_band = -1;
    int band_changes = 0;
    int lock_losses = 0;
    long fail_cycle = -1;
    long mid_rail = 0;
    long longest_mid_rail = 0;  // reference cycles held at mid-rail in a row, before a failure
    int closes = 0;             // times the detector was armed
    long release_cycle = -1;    // last release of the preset
    bool armed = false;
    bool preset = true;
};

// in lock as the logic decoded the bits of its last edge
bool in_lock(const Bench& bench) {
    const Sense& bits = bench.sampled;
    return !bits.s2 && !bits.s3 && bits.s5 && !bits.early && !bits.late && !bench.sampled_range_lo &&
           !bench.sampled_range_hi;
}

// Lock from reset

Outcome lock_from_reset(const Params& params, double frequency) {
    Run run(params, frequency);
    run.reset_start();
    run.advance(kLockCycles - kResetCycles);
    return run.searched_well("");
}

// Tables with every adjacent pair overlapping by `share` of the narrower span. Each band keeps its
// own curve and is shifted as a whole, so the delay gain stays that of the fit.
Params with_overlap(const Params& params, double share) {
    Params derived = params;
    Loop fitted(params);
    for (auto& [temperature, table] : derived.delay) {
        double fast_previous = fitted.delay_at(0, params.comp_hi, temperature);
        double slow_previous = fitted.delay_at(0, params.comp_lo, temperature);
        for (int band = 1; band < kBands; ++band) {
            double fast = fitted.delay_at(band, params.comp_hi, temperature);
            double slow = fitted.delay_at(band, params.comp_lo, temperature);
            double narrow = std::min(slow - fast, slow_previous - fast_previous);
            double shift = (slow_previous - share * narrow) - fast;
            for (double& delay : table[band]) delay += shift;
            fast_previous = fast + shift;
            slow_previous = slow + shift;
        }
    }
    return derived;
}

// Band whose window holds 500 ps, or the nearest to it
// the band the search keeps for a line of this length: the slowest one still short at the search tap
int search_band_for(const Loop& loop, double delay) {
    int kept = 0;
    for (int band = 0; band < kBands; ++band)
        if (loop.delay(band, loop.params().ladder[3]) < delay) kept = band;
    return kept;
}

int band_near(const Loop& loop, double delay) {
    int best = 0;
    double best_distance = 1;
    for (int band = 0; band < kBands; ++band) {
        double fast = loop.delay(band, loop.params().comp_hi);
        double slow = loop.delay(band, loop.params().comp_lo);
        double distance = delay < fast ? fast - delay : (delay > slow ? delay - slow : 0);
        if (distance < best_distance) {
            best_distance = distance;
            best = band;
        }
    }
    return best;
}

// A period the locked band can't reach but the next faster one can: halfway between the two bands'
// fast edges, so range_hi must act. 0 where the locked band is band 0.
double past_fast_edge(const Loop& loop) {
    int band = loop.controls.band;
    if (band == 0) return 0;
    return 0.5 * (loop.delay(band, loop.params().comp_hi) + loop.delay(band - 1, loop.params().comp_hi));
}

// The detector is armed from the next reference edge on
bool arms_next(const Bench& bench) {
    return bench.controls_pending() && bench.next_controls().arm && !bench.loop.controls.arm;
}

// A reference that steps to a shorter period as the detector is armed, so that the line the close
// left is longer than T by more than the detector's reset pulse. Tap 8's first edge then comes after
// the next reference edge, and the detector pairs every edge a period late and pulls the line long.
struct PullLong {
    double period = 0;
    bool glitch = false;       // back to the run's own period once the line passes back_at of it
    double back_at = 1.4;
    bool every_close = false;  // the same at every close, not only the first
    double pump_stop = 0;      // pump held off while the line is over this many T; 0 never
};

// What the first close that was pulled long looked like when it ended
struct Pulled {
    long release = -1;
    long end = -1;          // first cycle preset again
    double ratio = 0;       // line over T
    double vctrl = 0;
    Sense bits;             // as the logic last took them
};

Pulled pull_long(Run& run, const PullLong& how, long cycles) {
    Pulled seen;
    int moves = 0;
    double own = run.bench.loop.period;
    run.advance(cycles, [&] {
        Loop& loop = run.bench.loop;
        if (arms_next(run.bench) && (how.every_close || moves == 0)) {
            loop.shift_next_edge(how.period - loop.period);
            loop.period = how.period;
            ++moves;
        }
        if (how.glitch && loop.line_delay > how.back_at * own) loop.period = own;
        if (how.pump_stop > 0) loop.pump_gain = loop.line_delay > how.pump_stop * loop.period ? 0 : 1;
        if (!loop.controls.preset && seen.end < 0) {
            if (seen.release < 0) seen.release = loop.cycle;
            seen.ratio = loop.line_delay / loop.period;
            seen.vctrl = loop.vctrl;
            seen.bits = run.bench.sampled;
        } else if (seen.release >= 0 && seen.end < 0) {
            seen.end = loop.cycle;
        }
        return false;
    });
    return seen;
}

std::string describe(const Pulled& seen) {
    return format("first close ran %ld cycles, line %.2f T, vctrl %.3f V, s2 %d s3 %d early %d late %d as it ended",
                  seen.end < 0 ? -1 : seen.end - seen.release, seen.ratio, seen.vctrl, seen.bits.s2, seen.bits.s3,
                  seen.bits.early, seen.bits.late);
}

}  // namespace

int run_suite(const Params& params) {
    struct Result {
        std::string name;
        Outcome outcome;
    };
    std::vector<Result> results;
    auto record = [&](const std::string& name, Outcome outcome) {
        std::printf("case %s: %s (%s)\n", name.c_str(), outcome.pass ? "pass" : "FAIL", outcome.detail.c_str());
        std::fflush(stdout);
        results.push_back({name, outcome});
    };
    Loop fitted(params);

    // 1. lock from reset over the reference range
    for (double ghz : {1.6, 2.0, 2.4}) record(format("lock_%.1fghz", ghz), lock_from_reset(params, ghz * 1e9));

    // 2. reference outside every band
    {
        double fastest = fitted.delay(0, params.ladder[2]);
        double slowest = fitted.delay(kBands - 1, params.ladder[0]);
        for (auto [name, period] : {Named{"too_fast", 0.85 * fastest}, Named{"too_slow", 1.15 * slowest}}) {
            Run run(params, 1.0 / period);
            run.reset_start();
            run.advance(2 * kLockCycles + kRetryCycles, [&] { return run.bench.search_fail; });
            bool pass = run.bench.search_fail && !run.ever_locked;
            record(format("reference_%s", name),
                   {pass, format("T %.1f ps, search_fail %d after %ld cycles, ever locked %d", period * 1e12,
                                 run.bench.search_fail, run.bench.loop.cycle, run.ever_locked)});
        }
    }

    // 3. slow band forced at 2.4 GHz, where the line runs at two or three periods (S2). It must be
    //    rejected: by the forced band's own check at the search tap, or as a harmonic once closed.
    for (int band : {12, 15}) {
        Run run(params, 2.4e9);
        run.reset_start();
        run.force(band);
        run.advance(2 * kLockCycles + kRetryCycles);
        bool harmonic = run.bench.status_seen() & kHarmonicSeen;
        double search_tap = run.bench.loop.delay(band, params.ladder[3]) / run.bench.loop.period;
        bool pass = !run.ever_locked && !(run.bench.status_seen() & kLocked) && (harmonic || run.bench.search_fail);
        record(format("forced_band%d_2.4ghz_harmonic", band),
               {pass, format("line %.2f T at the search tap, ever locked %d, harmonic_seen %d, search_fail %d, "
                             "line %.2f T at the end", search_tap, run.ever_locked, harmonic, run.bench.search_fail,
                             run.bench.loop.line_delay / run.bench.loop.period)});
    }

    // 4. dead and reversed pump, and a forced band that can't reach T, never read locked (R6). Each
    //    must end in a failure by its own path. The pumps leave vctrl at or above the closing tap
    //    with tap 8 early, where range_hi does not count, so every wait runs out and the fourth
    //    restart stops in relock_fail. The forced band fails its own check before the loop closes
    //    and ends in search_fail after the retry. T sits halfway between two fast edges, so a line
    //    left at the fast edge is well outside the lock window.
    {
        // Bands overlap widely, so the first band whose window holds 500 ps can be far faster than
        // the one the search keeps, and T would land outside 1.6 to 2.4 GHz.
        int band = std::clamp(search_band_for(fitted, 500e-12), 2, kBands - 2);
        double period = 0.5 * (fitted.delay(band, params.ladder[3]) + fitted.delay(band + 1, params.ladder[3]));
        long bound = kLogic * failure_bound(kSettleReset);
        long stuck_bound = kResetCycles + kLogic * (kRestarts * restart_cycles(kSettleReset) + 16);
        auto ended = [&](const Run& run, bool restarts) {
            uint32_t seen = run.bench.status_seen();
            bool stepped = seen & kRangeStepSeen;
            bool relock_fail = seen & kRelockFail;
            bool lost = seen & kLostLock;
            bool pass = !run.ever_locked && !(seen & kLocked) && !stepped && run.bench.loop.controls.preset &&
                        run.bench.loop.controls.level == 1;
            if (restarts)
                pass = pass && relock_fail && !run.bench.search_fail && lost && run.closes == kRestarts &&
                       run.fail_cycle >= 0 && run.fail_cycle <= stuck_bound;
            else
                pass = pass && run.bench.search_fail && !relock_fail && !lost &&
                       run.longest_mid_rail >= kRetryCycles && run.fail_cycle <= bound;
            return std::pair{pass, format("search_fail %d, relock_fail %d at cycle %ld (bound %ld) after %ld cycles at "
                                          "mid-rail, %d closes, lost_lock %d, range_step_seen %d, ever locked %d, vctrl "
                                          "%.3f V", run.bench.search_fail, relock_fail, run.fail_cycle,
                                          restarts ? stuck_bound : bound, run.longest_mid_rail, run.closes, lost,
                                          stepped, run.ever_locked, run.bench.loop.vctrl)};
        };
        for (auto [name, gain] : {Named{"dead", 0.0}, Named{"reversed", -1.0}}) {
            Run run(params, 1.0 / period);
            run.bench.loop.pump_gain = gain;
            run.reset_start();
            run.advance(bound + kLockCycles);
            auto [pass, detail] = ended(run, true);
            record(format("pump_%s", name), {pass, format("T %.1f ps, closed on band %d, %s", period * 1e12,
                                                          run.closed_band, detail.c_str())});
        }

        // a forced band too fast to reach T even at the slow edge
        int fast_band = -1;
        for (int trial = 0; trial < kBands; ++trial)
            if (fitted.delay(trial, params.comp_lo) < period - kUnreachableMargin) fast_band = trial;
        Run run(params, 1.0 / period);
        run.reset_start();
        run.force(std::max(fast_band, 0));
        run.advance(bound + kLockCycles);
        auto [pass, detail] = ended(run, false);
        pass = pass && fast_band >= 0 && run.closed_band < 0 && !(run.bench.status_seen() & kSearchDone);
        record("forced_band_unreachable",
               {pass, format("band %d, %.1f ps at the slow edge, at T %.1f ps, closed on band %d, search_done %d, %s",
                             fast_band, fitted.delay(std::max(fast_band, 0), params.comp_lo) * 1e12, period * 1e12,
                             run.closed_band, (run.bench.status_seen() & kSearchDone) != 0, detail.c_str())});
    }

    // 5. narrow overlaps with T at a band boundary (R3), and a band just at T on the search tap (S1)
    for (double share : {0.10, 0.20}) {
        Params derived = with_overlap(params, share);
        Loop loop(derived);
        int band = std::min(band_near(loop, 500e-12), kBands - 2);
        double top = loop.delay(band, derived.comp_lo) - 1e-12;
        double bottom = loop.delay(band + 1, derived.comp_hi) + 1e-12;
        std::string below_slow = format("overlap_%.0fpct_under_slow_edge_band%d", share * 100, band);
        std::string above_fast = format("overlap_%.0fpct_over_fast_edge_band%d", share * 100, band + 1);
        for (auto [name, period] : {std::pair{below_slow, top}, std::pair{above_fast, bottom}}) {
            Run run(derived, 1.0 / period);
            run.reset_start();
            run.advance(kLockCycles - kResetCycles);
            record(name, run.searched_well(format("T %.2f ps, ", period * 1e12)));
        }
    }
    {
        int band = band_near(fitted, 500e-12);
        double search_delay = fitted.delay(band, params.ladder[3]);
        for (auto [where, offset] : {Named{"short", 0.01e-12}, Named{"long", -0.01e-12}}) {
            double period = search_delay + offset;
            Run run(params, 1.0 / period);
            run.reset_start();
            run.advance(kLockCycles - kResetCycles);
            record(format("search_tap_%s_band%d", where, band),
                   run.searched_well(format("T %.2f ps, band %d reads %.2f ps at the search tap, ", period * 1e12, band,
                                          search_delay * 1e12)));
        }
    }
    // A band up to the sense offset long at the search tap still reads short, so the loop locks above
    // the search tap, nearer the range_hi threshold, and a comparator offset of one sigma (10 mV, an
    // estimate) can put the lock point past it. The loop must still lock within the limit, by a band
    // step if it must (V1).
    {
        int band = band_near(fitted, 500e-12);
        double search_delay = fitted.delay(band, params.ladder[3]);
        double period = search_delay - 0.9 * params.sense_offset;
        for (auto [name, shift] : {Named{"", 0.0}, Named{"_comparator_low", -0.010}}) {
            Params shifted = params;
            shifted.comp_hi += shift;
            Run run(shifted, 1.0 / period);
            run.reset_start();
            run.advance(kLockCycles - kResetCycles);
            Outcome outcome = run.locked_well(format("T %.2f ps, band %d reads %.2f ps at the search tap, range_hi at "
                                                     "%.4f V, search kept %d, ", period * 1e12, band,
                                                     search_delay * 1e12, shifted.comp_hi, run.closed_band));
            outcome.pass = outcome.pass && run.lock_cycle >= 0 && run.lock_cycle <= kLockCycles;
            record(format("search_tap_inside_offset_band%d%s", band, name), outcome);
        }
    }

    // 6. temperature ramp while locked (R7), 0 to 105 C and back, on the fitted tables and on tables
    //    whose line is 40% faster at 105 C than at 0 C. A band spans about 1.4 to 1 over the window,
    //    so a 25% move (the spread of a beta-multiplier with a plain resistor) stays inside one band
    //    and the spread is set past a band's span, so that the ramp must step the band.
    {
        bool covered = params.delay.begin()->first <= 0 && params.delay.rbegin()->first >= 105;
        Params spread = params;
        spread.delay.clear();
        if (covered) {
            Loop fitted_cold(params);
            fitted_cold.temperature = 0;
            spread.delay[0] = params.delay.begin()->second;
            for (int band = 0; band < kBands; ++band)
                for (size_t i = 0; i < params.vgrid.size(); ++i)
                    spread.delay[0][band][i] = fitted_cold.delay(band, params.vgrid[i]);
            spread.delay[105] = spread.delay[0];
            for (auto& curve : spread.delay[105])
                for (double& delay : curve) delay *= 0.6;
        }
        struct Ramp {
            const char* name;
            const Params* table;
            bool steps_needed;
        };
        for (auto [name, table, steps_needed] :
             {Ramp{"temperature_ramp", &params, false}, Ramp{"temperature_ramp_spread", &spread, true}}) {
            if (!covered) {
                record(format("%s_up", name), {false, "the parameter file has no delay tables at 0 C and 105 C"});
                record(format("%s_down", name), {false, "the parameter file has no delay tables at 0 C and 105 C"});
                continue;
            }
            Run run(*table, 2.0e9, 0);
            run.reset_start();
            run.advance(kLockCycles);
            for (auto [direction, from, to] : {std::tuple{"up", 0.0, 105.0}, std::tuple{"down", 105.0, 0.0}}) {
                bool locked_before = run.bench.locked;
                int band_before = run.bench.loop.controls.band;
                run.bench.clear_status_seen();
                run.band_changes = 0;
                for (long n = 0; n < kRampCycles; ++n) {
                    run.bench.loop.temperature = from + (to - from) * (n + 1) / kRampCycles;
                    run.advance(1);
                }
                run.advance(kLockCycles);
                uint32_t seen = run.bench.status_seen();
                bool stepped = seen & kRangeStepSeen;
                bool lost = seen & kLostLock;
                Outcome outcome = run.locked_well(
                    format("band %d at %.0f C (locked %d) to %d at %.0f C, %d band steps, range_step_seen %d, "
                           "lost_lock %d, ", band_before, from, locked_before, run.bench.loop.controls.band, to,
                           run.band_changes, stepped, lost));
                outcome.pass = outcome.pass && locked_before && !lost && (stepped || !steps_needed);
                record(format("%s_%s", name, direction), outcome);
            }
        }
    }

    // 7. reset in the middle of the search
    {
        Run run(params, 2.0e9);
        run.reset_start();
        int trials = 0;
        int last_band = -1;
        run.advance(kLockCycles, [&] {
            const Controls& in = run.bench.loop.controls;
            if (in.preset && in.level == 3 && in.band != last_band) {
                last_band = in.band;
                ++trials;
            }
            return trials == 3;
        });
        long reset_at = run.bench.loop.cycle;
        bool in_search = trials == 3;
        run.bench.set_reset(true);
        run.closed_band = -1;
        run.advance(8);
        run.bench.set_reset(false);
        run.advance(kLockCycles);
        Outcome outcome = run.searched_well(format("reset at cycle %ld on trial 3, ", reset_at));
        if (!in_search) outcome = {false, "the search never reached its third trial"};
        record("reset_during_search", outcome);
    }

    // 8. reference steps while locked: 2.0 to 2.2 GHz and 2.0 GHz to past the locked band's fast edge,
    //    followed by range steps with tracking on, and lost and found again by auto_relock with tracking
    //    off; 1.6 to 2.0 GHz, too far for one band step, must end in lock by either path. A to_ghz of 0
    //    steps past the fast edge.
    struct Step {
        double from_ghz, to_ghz;
        bool tracking;
        int path;  // 1: range steps and no loss of lock, 2: a loss of lock, 0: either
    };
    for (auto [from_ghz, to_ghz, tracking, path] :
         {Step{2.0, 2.2, true, 1}, Step{2.0, 2.2, false, 2}, Step{2.0, 0, true, 1}, Step{2.0, 0, false, 2},
          Step{1.6, 2.0, true, 0}}) {
        Run run(params, from_ghz * 1e9);
        run.reset_start();
        run.advance(kLockCycles);
        run.bench.write(kCtrl, kAutoRelock | (tracking ? kTrackEnable : 0));
        run.advance(8);
        bool locked_before = run.bench.locked;
        int band_before = run.bench.loop.controls.band;
        double period = to_ghz > 0 ? 1.0 / (to_ghz * 1e9) : past_fast_edge(run.bench.loop);
        run.bench.clear_status_seen();
        run.lock_cycle = -1;
        if (period > 0) run.bench.loop.period = period;
        run.advance(2 * kLockCycles);
        uint32_t seen = run.bench.status_seen();
        bool stepped = seen & kRangeStepSeen;
        bool lost = seen & kLostLock;
        Outcome outcome = run.locked_well(format("band %d at %.1f GHz (locked %d), T %.1f ps after the step, "
                                                 "lost_lock %d, range steps %d, search_fail %d, ", band_before,
                                                 from_ghz, locked_before, period * 1e12, lost, stepped,
                                                 run.bench.search_fail));
        bool path_taken = path == 1 ? stepped && !lost : (path == 2 ? lost : true);
        outcome.pass = outcome.pass && locked_before && period > 0 && path_taken;
        std::string to = to_ghz > 0 ? format("to_%.1fghz", to_ghz) : std::string("past_fast_edge");
        record(format("step_%.1f_%s_%s", from_ghz, to.c_str(), tracking ? "tracked" : "relock"), outcome);
    }

    // 9. reset released at power-up, while the bias reference still charges from 0 V (the macro asks
    //    for a 2 us hold, C17). The early search sees a fast line and keeps too slow a band, and the
    //    loop must still end locked in the band a settled start keeps, within the hold and the lock limit.
    for (double ghz : {1.6, 2.0, 2.4}) {
        double frequency = ghz * 1e9;
        long bound = std::lround(kResetHold * frequency) + kLockCycles;
        Run run(params, frequency);
        run.bench.loop.reference_start = 0;
        run.bench.loop.reference_tau = Loop::kReferenceTau;
        run.reset_start();
        run.advance(bound + kLockCycles - kResetCycles);
        const Loop& loop = run.bench.loop;
        int expected = expected_band(params, loop.period, loop.temperature);
        Outcome outcome = run.locked_well(format("first close on band %d, settled search keeps %d, search_fail %d, "
                                                 "bound %ld, ", run.closed_band, expected, run.bench.search_fail,
                                                 bound));
        outcome.pass = outcome.pass && loop.controls.band == expected && run.lock_cycle >= 0 &&
                       run.lock_cycle <= bound;
        record(format("reference_settle_%.1fghz", ghz), outcome);
    }

    // 10. a harmonic reached while locked: locked on band 15 near its mid-window, the reference steps
    //     up until the line is 2.2 T, and the detector pulls it to 2 T within a few cycles. Locked
    //     must fall within 4 samples out of lock, and auto_relock must find a band for the new
    //     reference. The loss comes before s3 has read 8 samples, and s2 reads only until the line
    //     reaches 2 T, so harmonic_seen is printed but not asked for.
    {
        double window_middle = 0.5 * (params.comp_lo + params.comp_hi);
        double period = fitted.delay(kBands - 1, window_middle);
        Run run(params, 1.0 / period);
        run.reset_start();
        run.advance(kLockCycles);
        bool locked_before = run.bench.locked;
        int band_before = run.bench.loop.controls.band;
        double ratio = 2.2;
        run.bench.clear_status_seen();
        run.bench.loop.period = run.bench.loop.line_delay / ratio;
        long bad = 0;
        long bad_at_fall = -1;
        run.advance(4 * kLockCycles, [&] {
            if (bad_at_fall < 0 && Bench::logic_edge(run.bench.loop.cycle)) {
                bad = in_lock(run.bench) ? 0 : bad + 1;
                if (!run.bench.locked) bad_at_fall = bad;
            }
            return false;
        });
        uint32_t seen = run.bench.status_seen();
        Outcome outcome = run.locked_well(format("band %d at T %.1f ps (locked %d), line %.1f T after the step to "
                                                 "%.1f ps, locked fell with %ld samples out of lock in a row, "
                                                 "harmonic_seen %d, lost_lock %d, relock_fail %d, ",
                                                 band_before, period * 1e12, locked_before, ratio,
                                                 run.bench.loop.period * 1e12, bad_at_fall,
                                                 (seen & kHarmonicSeen) != 0, (seen & kLostLock) != 0,
                                                 (seen & kRelockFail) != 0));
        outcome.pass = outcome.pass && locked_before && band_before == kBands - 1 && bad_at_fall >= 1 &&
                       bad_at_fall <= kLossSamples && (seen & kLostLock) && !(seen & kRelockFail) &&
                       run.bench.loop.controls.band != band_before;
        record("harmonic_while_locked", outcome);
    }

    // 11. SETTLE raised while locked, then a reference step inside what would be the new settle
    //     count, to 2.2 GHz or past the locked band's fast edge. The running count is the copy taken
    //     at the last release, so locked must fall within 4 samples out of lock, by a loss of lock
    //     (tracking off) or a band step (tracking on), and the next lock must wait the new count from
    //     its release.
    for (auto [past, tracking] : {std::pair{false, false}, std::pair{false, true}, std::pair{true, false},
                                  std::pair{true, true}}) {
        constexpr long kSettleRaised = 4096;
        Run run(params, 2.0e9);
        run.reset_start();
        run.advance(kLockCycles);
        run.bench.write(kCtrl, kAutoRelock | (tracking ? kTrackEnable : 0));
        run.bench.write(kSettle, kSettleRaised);
        run.advance(kLogic * 100);
        bool locked_before = run.bench.locked;
        double period = past ? past_fast_edge(run.bench.loop) : 1.0 / 2.2e9;
        run.bench.clear_status_seen();
        if (period > 0) run.bench.loop.period = period;
        long step_cycle = run.bench.loop.cycle;

        long bad = 0;
        long bad_at_fall = -1;
        long fall_cycle = -1;
        run.advance(kLogic * (kSettleRaised + kWaitLimit) + 2 * kLockCycles, [&] {
            if (fall_cycle < 0 && Bench::logic_edge(run.bench.loop.cycle)) {
                bad = in_lock(run.bench) ? 0 : bad + 1;
                if (!run.bench.locked) {
                    fall_cycle = run.bench.loop.cycle;
                    bad_at_fall = bad;
                }
            }
            return false;
        });
        uint32_t seen = run.bench.status_seen();
        bool lost = seen & kLostLock;
        bool stepped = seen & kRangeStepSeen;
        long relock_wait = run.lock_cycle >= 0 ? run.lock_cycle - run.release_cycle : -1;
        Outcome outcome = run.locked_well(
            format("locked %d before the step to T %.1f ps, locked fell %ld cycles after it with %ld samples out of "
                   "lock in a row, lost_lock %d, range_step_seen %d, next lock %ld cycles after its release, ",
                   locked_before, period * 1e12, fall_cycle < 0 ? -1 : fall_cycle - step_cycle, bad_at_fall, lost,
                   stepped, relock_wait));
        outcome.pass = outcome.pass && locked_before && period > 0 && fall_cycle >= 0 && bad_at_fall >= 1 &&
                       bad_at_fall <= kLossSamples && (tracking ? stepped : lost) &&
                       relock_wait >= kLogic * kSettleRaised;
        record(format("settle_raised_while_locked_%s%s", past ? "past_fast_edge_" : "", tracking ? "tracked" : "relock"),
               outcome);
    }

    // 12. early stuck at 1: the search passes and lock never comes. The fourth restart without lock
    //     must stop in FAIL with relock_fail, within four restarts of the settle count in use, and
    //     stay there. With a long settle count the bound grows with it.
    for (long settle : {kSettleReset, 4096L}) {
        Run run(params, 2.0e9);
        run.bench.sense_fault = [](Sense& bits) { bits.early = true; };
        run.reset_start();
        if (settle != kSettleReset) {
            run.advance(12);
            run.bench.write(kSettle, static_cast<uint32_t>(settle));
            run.bench.write(kCtrl, kSoftReset | kAutoRelock | kTrackEnable);
        }
        long start = run.bench.loop.cycle;
        long bound = kLogic * (kRestarts * restart_cycles(settle) + 16);
        run.advance(2 * bound);
        uint32_t seen = run.bench.status_seen();
        const Controls& in = run.bench.loop.controls;
        bool relock_fail = run.bench.status() & kRelockFail;
        Outcome outcome{relock_fail && run.fail_cycle >= 0 && run.fail_cycle - start <= bound && run.closes == kRestarts &&
                            !run.ever_locked && !run.bench.search_fail && (seen & kSearchDone) && (seen & kLostLock) &&
                            in.preset && in.level == 1 && !in.arm,
                        format("SETTLE %ld, relock_fail %d at %ld cycles from the start (bound %ld), %d closes, "
                               "search_done %d, lost_lock %d, search_fail %d, ever locked %d, preset %d level %d at "
                               "the end", settle, relock_fail, run.fail_cycle < 0 ? -1 : run.fail_cycle - start, bound,
                               run.closes,
                               (seen & kSearchDone) != 0, (seen & kLostLock) != 0, run.bench.search_fail,
                               run.ever_locked, in.preset, in.level)};
        record(format("early_stuck_settle%ld", settle), outcome);
    }

    // 13. early intermittent: good for a while, then stuck. Locks that hold under 1024 logic cycles
    //     leave the restart count alone, so the fourth restart still ends in relock_fail; locks that
    //     hold longer clear it, and the loop keeps relocking.
    for (auto [name, good] : {Named{"short", 2000}, Named{"long", 6000}}) {
        constexpr long kBadCycles = 1000;
        constexpr long kPeriods = 10;
        long pattern = static_cast<long>(good) + kBadCycles;
        Run run(params, 2.0e9);
        run.bench.sense_fault = [&run, good, pattern](Sense& bits) {
            if (run.bench.loop.cycle % pattern >= good) bits.early = true;
        };
        run.reset_start();
        run.advance(kPeriods * pattern);
        uint32_t seen = run.bench.status_seen();
        bool relock_fail = seen & kRelockFail;
        bool held = static_cast<long>(good) > kLogic * (kHeld + 150);
        Outcome outcome{run.ever_locked && !run.bench.search_fail &&
                            (held ? !relock_fail && run.lock_losses >= kRestarts + 1
                                  : relock_fail && run.lock_losses >= 1 && run.lock_losses < kRestarts + 1),
                        format("good for %.0f and stuck for %ld of every %ld cycles, %d losses of lock, relock_fail %d "
                               "at cycle %ld, search_fail %d",
                               good, kBadCycles, pattern, run.lock_losses, relock_fail, run.fail_cycle,
                               run.bench.search_fail)};
        record(format("early_intermittent_%s", name), outcome);
    }

    // 14. a loop pulled long after it closes. The first close must end on the harmonic check within
    //     the settle count and a few samples of its release, not at the wait limit, with harmonic_seen
    //     and lost_lock, and the restart must count toward relock_fail. A reference near 4 GHz must
    //     fail its search without harmonic_seen.
    {
        long quick = kLogic * (kSettleReset + 2 * kHarmonicSamples);
        auto ended_quickly = [&](const Pulled& seen) {
            return seen.end >= 0 && seen.end - seen.release <= quick;
        };

        // Held short of 2 T at 2.4 GHz with tap 8 early. The reference steps from 1.6 GHz (band 12
        // kept) as the detector is armed. The model's detector would pull the line to exactly 2 T,
        // where the window pair reads in lock, but on transistors the duty stage's latches stop
        // passing edges near 1.9 T and the pump stops with the line short of 2 T. The harness stops
        // the pump once the line passes 1.75 T, and the bias lag carries it on to about 1.82 T,
        // which leaves tap 8 some 75 ps early.
        {
            Run run(params, 1.6e9);
            run.reset_start();
            PullLong how;
            how.period = 1 / 2.4e9;
            how.pump_stop = kLatchStop;
            Pulled seen = pull_long(run, how, 3 * kLockCycles + kLogic * kWaitLimit);
            uint32_t seen_status = run.bench.status_seen();
            int expected = expected_band(params, how.period, run.bench.loop.temperature);
            Outcome outcome = run.locked_well(
                format("%s, harmonic_seen %d, lost_lock %d, relock_fail %d, expected band %d, ", describe(seen).c_str(),
                       (seen_status & kHarmonicSeen) != 0, (seen_status & kLostLock) != 0,
                       (seen_status & kRelockFail) != 0, expected));
            outcome.pass = outcome.pass && ended_quickly(seen) && seen.ratio > kLatchStop && seen.ratio < 2.0 &&
                           seen.bits.s3 && seen.bits.early && !seen.bits.s2 && (seen_status & kHarmonicSeen) &&
                           (seen_status & kLostLock) && !(seen_status & kRelockFail) &&
                           run.bench.loop.controls.band == expected;
            record("harmonic_short_of_2t_2.4ghz", outcome);
        }

        // Pinned at the slow rail at 1.6 GHz, where no band reaches 2 T. At 1.6 GHz no close leaves
        // the line far enough over T to be paired late (band 15 at the closing tap is 31 ps over,
        // inside the reset pulse), so the reference jumps to 2.0 GHz as the detector is armed and
        // comes back once the line is pulled past 1.4 T. range_lo then reads with s3, where a band
        // step would only lengthen the line.
        auto slow_rail = [&](Run& run, bool every_close, bool relock, long cycles) {
            run.reset_start();
            if (!relock) {
                run.advance(12);
                run.bench.write(kCtrl, kTrackEnable);
            }
            PullLong how;
            how.period = 1 / 2.0e9;
            how.glitch = true;
            how.every_close = every_close;
            long start = run.bench.loop.cycle;
            return std::pair{pull_long(run, how, cycles), start};
        };
        auto pinned = [&](const Run& run, const Pulled& seen) {
            return seen.ratio > 4.0 / 3 && seen.ratio < 2.0 && seen.vctrl < run.bench.loop.trip_lo() && seen.bits.s3 &&
                   seen.bits.early && !seen.bits.s2;
        };
        auto flags = [](const Run& run) {
            uint32_t seen = run.bench.status_seen();
            return format("harmonic_seen %d, lost_lock %d, range_step_seen %d, relock_fail %d, search_fail %d",
                          (seen & kHarmonicSeen) != 0, (seen & kLostLock) != 0, (seen & kRangeStepSeen) != 0,
                          (seen & kRelockFail) != 0, run.bench.search_fail);
        };
        {
            Run run(params, 1.6e9);
            auto [seen, start] = slow_rail(run, false, true, 3 * kLockCycles + kLogic * kWaitLimit + kRetryCycles);
            uint32_t status = run.bench.status_seen();
            int expected = expected_band(params, run.bench.loop.period, run.bench.loop.temperature);
            Outcome outcome = run.locked_well(format("%s, %s, expected band %d, ", describe(seen).c_str(),
                                                     flags(run).c_str(), expected));
            outcome.pass = outcome.pass && ended_quickly(seen) && pinned(run, seen) && (status & kHarmonicSeen) &&
                           (status & kLostLock) && !(status & kRangeStepSeen) && !(status & kRelockFail) &&
                           run.bench.loop.controls.band == expected;
            record("harmonic_slow_rail_1.6ghz", outcome);
        }
        {
            long close = kInit + kSearchLongest + kCloseArm + kSettleReset + 2 * kHarmonicSamples;
            long bound = kLogic * (kRestarts * close + 16);
            Run run(params, 1.6e9);
            auto [seen, start] = slow_rail(run, true, true, 2 * bound + kRetryCycles);
            uint32_t status = run.bench.status_seen();
            const Controls& in = run.bench.loop.controls;
            bool relock_fail = run.bench.status() & kRelockFail;
            Outcome outcome{relock_fail && run.fail_cycle >= 0 && run.fail_cycle - start <= bound &&
                                run.closes == kRestarts && ended_quickly(seen) && pinned(run, seen) &&
                                !run.ever_locked && !run.bench.search_fail && (status & kHarmonicSeen) &&
                                !(status & kRangeStepSeen) && in.preset && in.level == 1 && !in.arm,
                            format("%s, %s, relock_fail at %ld cycles from the start (bound %ld), %d closes, "
                                   "ever locked %d", describe(seen).c_str(), flags(run).c_str(),
                                   run.fail_cycle < 0 ? -1 : run.fail_cycle - start, bound, run.closes,
                                   run.ever_locked)};
            record("harmonic_slow_rail_every_close", outcome);
        }
        {
            Run run(params, 1.6e9);
            auto [seen, start] = slow_rail(run, false, false, 3 * kLockCycles + kLogic * kWaitLimit);
            uint32_t status = run.bench.status_seen();
            const Controls& in = run.bench.loop.controls;
            Outcome outcome{pinned(run, seen) && seen.end < 0 && run.closes == 1 && !run.ever_locked &&
                                !run.bench.search_fail && (status & kHarmonicSeen) && (status & kLostLock) &&
                                !(status & kRelockFail) && !(status & kRangeStepSeen) && !in.preset && in.level == 2 &&
                                in.arm,
                            format("auto_relock 0, %s, %s, %d closes, preset %d level %d arm %d at the end",
                                   describe(seen).c_str(), flags(run).c_str(), run.closes, in.preset, in.level,
                                   in.arm)};
            record("harmonic_slow_rail_hold", outcome);
        }

        // A 4 GHz reference puts band 8, the first trial, near 2 T at the search tap. The search
        // fails on its own checks, and nothing read during it may count as a harmonic.
        {
            double period = 1 / 4.0e9;
            double trial = fitted.delay(8, params.ladder[3]) / period;
            Run run(params, 1 / period);
            run.reset_start();
            run.advance(2 * kLockCycles + kRetryCycles, [&] { return run.bench.search_fail; });
            run.advance(kLogic * 4);
            uint32_t status = run.bench.status_seen();
            bool pass = run.bench.search_fail && !(status & kHarmonicSeen) && run.closes == 0 && !run.ever_locked &&
                        trial > 1.9 && trial < 2.1;
            record("reference_4ghz_search_at_2t",
                   {pass, format("band 8 at the search tap %.2f T, %s, %d closes, ever locked %d", trial,
                                 flags(run).c_str(), run.closes, run.ever_locked)});
        }
    }

    // 15. range flags that the line contradicts. A loop pulled long on a band whose slow rail is under
    //     1.33 T pins there with s3 = 0, late and range_lo. range_lo must not step to a slower band,
    //     so the close ends when its wait runs out and the restart closes the forced band again. A
    //     band one step slower than the search keeps fails the forced band's check at the search tap,
    //     so the forced band is one step faster, where T sits in the slow half of its window.
    {
        Run run(params, 2.0e9);
        const Loop& loop = run.bench.loop;
        int band = expected_band(params, loop.period, loop.temperature) - 1;
        double rail = loop.delay(band, params.vgrid.front()) / loop.period;
        run.reset_start();
        run.force(band);
        PullLong how;
        how.period = 1 / 3.0e9;
        how.glitch = true;
        how.back_at = 1.1;
        Pulled seen = pull_long(run, how, kLogic * (kSettleReset + kWaitLimit) + 3 * kLockCycles);
        uint32_t status = run.bench.status_seen();
        bool pinned = seen.ratio > 1 && seen.ratio < 4.0 / 3 && seen.vctrl < loop.trip_lo() && !seen.bits.s3 &&
                      seen.bits.late;
        bool waited = seen.end - seen.release >= kLogic * (kSettleReset + kWaitLimit);
        Outcome outcome = run.locked_well(format("forced band %d, slow rail %.2f T, %s, harmonic_seen %d, lost_lock %d, "
                                                 "range_step_seen %d, relock_fail %d, ", band, rail,
                                                 describe(seen).c_str(), (status & kHarmonicSeen) != 0,
                                                 (status & kLostLock) != 0, (status & kRangeStepSeen) != 0,
                                                 (status & kRelockFail) != 0));
        outcome.pass = outcome.pass && pinned && waited && !(status & kHarmonicSeen) && (status & kLostLock) &&
                       !(status & kRangeStepSeen) && !(status & kRelockFail) && loop.controls.band == band;
        record("pulled_long_under_4t3_forced_band", outcome);
    }

    // 16. a large reference step while locked, tracking on, from 1.6 GHz. vctrl reaches range_hi at
    //     once, and that request must step the band down as the first thing the logic does, whatever
    //     follows the close, even with s3 = 1. At 2.2 GHz band 12's fast rail reads 1.21 T, where s3
    //     is 0. s3 reads from 4/3 T plus 8/3 of the sense offset, and from 3/2 T less the early window
    //     tap 8 wraps round and reads early, where range_hi rightly does not count. The second case
    //     takes the reference that puts the fast rail midway between the two, outside 1.6 to 2.4 GHz
    //     on the tt fit, which no step inside the range reaches.
    for (bool between : {false, true}) {
        Run run(params, 1.6e9);
        run.reset_start();
        run.advance(kLockCycles);
        bool locked_before = run.bench.locked;
        int band_before = run.bench.loop.controls.band;
        double rail = run.bench.loop.delay(band_before, params.vgrid.back());
        double period = between ? (rail + 0.5 * (params.window_early - 8.0 / 3 * params.sense_offset)) * 12 / 17
                                : 1 / 2.2e9;
        run.bench.clear_status_seen();
        run.lock_cycle = -1;
        run.bench.loop.period = period;
        Controls first;
        Sense bits;
        bool range_hi = false;
        bool changed = false;
        run.advance(3 * kLockCycles, [&] {
            if (!changed && run.bench.controls_pending() && run.bench.next_controls().band != band_before) {
                changed = true;
                first = run.bench.next_controls();
                bits = run.bench.sampled;
                range_hi = run.bench.sampled_range_hi;
            }
            return false;
        });
        uint32_t status = run.bench.status_seen();
        bool step = changed && first.band == band_before - 1 && first.preset && first.level == 2;
        Outcome outcome = run.locked_well(
            format("band %d at 1.6 GHz (locked %d), step to %.3f GHz, fast rail %.2f T, first band change to %d at "
                   "level %d with s3 %d early %d late %d range_hi %d, range_step_seen %d, lost_lock %d, "
                   "harmonic_seen %d, ", band_before, locked_before, 1e-9 / period, rail / period,
                   changed ? first.band : -1, changed ? first.level : -1, bits.s3, bits.early, bits.late, range_hi,
                   (status & kRangeStepSeen) != 0, (status & kLostLock) != 0, (status & kHarmonicSeen) != 0));
        outcome.pass = outcome.pass && locked_before && step && bits.s3 && range_hi && (status & kRangeStepSeen);
        record(between ? "step_1.6ghz_to_rail_between_s3_and_early" : "step_1.6_to_2.2ghz_range_hi_with_s3", outcome);
    }

    // 17. SETTLE = 0. The closing tap sits above range_hi's trip, and vctrl takes some cycles to leave
    //     it, so range flags are not judged for 16 cycles after the release whatever SETTLE is. The
    //     loop must lock on the band the search keeps with no band step.
    for (double ghz : {1.6, 2.0, 2.4}) {
        Run run(params, ghz * 1e9);
        run.reset_start();
        run.advance(12);
        run.bench.write(kSettle, 0);
        run.bench.write(kCtrl, kSoftReset | kAutoRelock | kTrackEnable);
        run.closed_band = -1;
        run.closes = 0;
        long start = run.bench.loop.cycle;
        long high = 0;  // samples from the first release on that read range_hi, up to the first that does not
        bool left = false;
        run.advance(kLockCycles, [&] {
            if (run.release_cycle >= 0 && !left && Bench::logic_edge(run.bench.loop.cycle)) {
                if (run.bench.sampled_range_hi)
                    ++high;
                else
                    left = true;
            }
            return false;
        });
        uint32_t status = run.bench.status_seen();
        Outcome outcome = run.searched_well(format("SETTLE 0, range_hi read on the first %ld samples after the release, "
                                                   "%d closes, range_step_seen %d, lost_lock %d, lock %ld cycles after "
                                                   "the soft reset, ", high, run.closes,
                                                   (status & kRangeStepSeen) != 0, (status & kLostLock) != 0,
                                                   run.lock_cycle < 0 ? -1 : run.lock_cycle - start));
        outcome.pass = outcome.pass && run.closes == 1 && !(status & kRangeStepSeen) && !(status & kLostLock);
        record(format("settle0_lock_%.1fghz", ghz), outcome);
    }

    // 18. a 10% reference step while locked at 1.6 GHz, tracking on, after the line has drifted until
    //     vctrl sits 2 mV inside one end of the window. The loop must end locked on a band that
    //     reaches T, by whatever path: band steps, or a relock if a new band closes long.
    for (bool fast_end : {true, false}) {
        constexpr double kDriftRate = 5e-5;  // of the line's delay a reference cycle
        constexpr double kInside = 0.002;
        Run run(params, 1.6e9);
        run.reset_start();
        run.advance(kLockCycles);
        bool locked_before = run.bench.locked;
        int band_before = run.bench.loop.controls.band;
        Loop& loop = run.bench.loop;
        long drift = 0;
        auto reached = [&] {
            return fast_end ? loop.vctrl > loop.trip_hi() - kInside : loop.vctrl < loop.trip_lo() + kInside;
        };
        while (!reached() && drift < kRampCycles) {
            ++drift;
            loop.delay_scale = 1 + (fast_end ? kDriftRate : -kDriftRate) * static_cast<double>(drift);
            run.advance(1);
        }
        run.advance(kLogic * 50);
        double scale = loop.delay_scale;
        bool held = run.bench.locked && loop.controls.band == band_before && reached();
        uint32_t before = run.bench.status_seen();
        run.bench.clear_status_seen();
        run.lock_cycle = -1;
        double vctrl_at_step = loop.vctrl;

        loop.period = 1 / 1.76e9;
        long step_cycle = loop.cycle;
        int losses = run.lock_losses;
        int steps = 0;
        bool searched = false;
        run.advance(4 * kLockCycles, [&] {
            if (!run.bench.controls_pending()) return false;
            const Controls& next = run.bench.next_controls();
            if (next.band != loop.controls.band && next.level == 2 && loop.controls.level == 2) ++steps;
            if (next.level == 3) searched = true;
            return false;
        });
        uint32_t status = run.bench.status_seen();
        Outcome outcome = run.locked_well(
            format("band %d at 1.6 GHz (locked %d), line drifted to %.3f of its delay, vctrl %.3f V at the step to "
                   "1.76 GHz (held %d, range_step_seen %d before it), %d band steps, lost_lock %d, searched again %d, "
                   "search_fail %d, relock_fail %d, locked fell %d times, last lock from %ld cycles after the step, ",
                   band_before, locked_before, scale, vctrl_at_step, held, (before & kRangeStepSeen) != 0, steps,
                   (status & kLostLock) != 0, searched, run.bench.search_fail, (status & kRelockFail) != 0,
                   run.lock_losses - losses, run.lock_cycle < 0 ? -1 : run.lock_cycle - step_cycle));
        outcome.pass = outcome.pass && locked_before && held && !(before & kRangeStepSeen) &&
                       !(status & kRelockFail);
        record(format("step_10pct_at_%s_end_1.6ghz", fast_end ? "fast" : "slow"), outcome);
    }

    int failures = 0;
    for (const Result& result : results) failures += result.outcome.pass ? 0 : 1;
    std::printf("cases = %zu\n", results.size());
    std::printf("failures = %d\n", failures);
    return failures;
}

}  // namespace horvek
