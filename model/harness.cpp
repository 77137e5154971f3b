// Horvek harness: the loop model with the Verilated logic
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "horvek.h"
#include "horvek_bench.h"
#include "horvek_cases.h"
#include "horvek_params.h"
#include "horvek_platform.h"
#include "verilated.h"

using namespace horvek;

namespace {

const char* kUsage =
    "usage: horvek_harness --params FILE [--freq-ghz F] [--cycles N] [--trace OUT.csv] [--temp C]\n"
    "                      [--reference-start FRACTION [--reference-tau S]] [--pump-scale F]\n"
    "                      [--range-lo-offset V] [--range-hi-offset V] MODE\n"
    "  MODE: --from-reset | --open BAND VCTRL | --query-vctrl BAND DELAY_S | --suite\n"
    "        | --bringup [--force BAND] [--polls N] [--settle N] [--stuck-early] [--step-ghz F --step-cycle N]\n"
    "        | --range-step PPM\n";

[[noreturn]] void usage(const std::string& what) {
    std::cerr << "horvek_harness: " << what << "\n" << kUsage;
    std::exit(2);
}

double number(const std::string& flag, const char* text) {
    char* end = nullptr;
    double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(value)) usage(flag + " takes a number, not '" + text + "'");
    return value;
}

long whole_number(const std::string& flag, const char* text) {
    double value = number(flag, text);
    if (value != std::floor(value) || std::fabs(value) > 1e9) usage(flag + " takes a whole number");
    return static_cast<long>(value);
}

int band_number(const char* text) {
    double value = number("band", text);
    if (value != std::floor(value) || value < 0 || value >= kBands)
        usage(std::string("band must be 0 to 15, not ") + text);
    return static_cast<int>(value);
}

void summary(const Bench& bench) {
    std::printf("locked = %d\n", bench.locked ? 1 : 0);
    std::printf("search_fail = %d\n", bench.search_fail ? 1 : 0);
    std::printf("band = %d\n", bench.loop.controls.band);
    std::printf("vctrl = %.6f\n", bench.loop.vctrl);
    std::printf("error_ps = %.4f\n", bench.loop.error * 1e12);
}

// Locked from reset, then the line's delay drifts by `rate` a reference cycle until the band steps,
// and the drift goes on for `after` cycles more
void range_step(Bench& bench, double rate, long after) {
    constexpr long kLockRun = 1500;
    constexpr double kLargestDrift = 0.5;

    long lock_cycle = from_reset(bench, kLockRun);
    if (lock_cycle < 0) throw std::runtime_error("no lock before the drift");
    int band = bench.loop.controls.band;
    bench.clear_status_seen();

    long drift = 0;
    auto advance = [&] {
        ++drift;
        bench.loop.delay_scale = 1 + rate * static_cast<double>(drift);
        if (std::fabs(rate) * static_cast<double>(drift) > kLargestDrift)
            throw std::runtime_error("the line drifted by half its delay and the band never stepped");
        bench.cycle();
    };
    while (bench.loop.controls.band == band) advance();
    long step_cycle = bench.loop.cycle;
    double at_step = rate * static_cast<double>(drift);
    for (long n = 0; n < after; ++n) advance();

    std::printf("band_locked = %d\n", band);
    std::printf("lock_cycle_before = %ld\n", lock_cycle);
    std::printf("step_cycle = %ld\n", step_cycle);
    std::printf("drift_at_step = %.6g\n", at_step);
    std::printf("range_step_seen = %d\n", (bench.status_seen() & kRangeStepSeen) != 0);
    std::printf("lost_lock = %d\n", (bench.status_seen() & kLostLock) != 0);
}

}  // namespace

int main(int argc, char** argv) {
    std::string params_path, trace_path, mode;
    double frequency_ghz = 0, temperature = NAN;
    long cycles = -1;
    std::vector<const char*> operands;
    double reference_start = NAN, reference_tau = NAN;
    int forced = HORVEK_BAND_SEARCH;
    long poll_limit = HORVEK_POLL_FROM_SETTLE;
    long settle = -1;
    bool stuck_early = false;
    ReferenceStep step;
    std::vector<std::string> bringup_flags;
    double pump_scale = 1.0, range_lo_offset = 0, range_hi_offset = 0;
    bool offsets_given = false;

    for (int i = 1; i < argc; ++i) {
        std::string flag = argv[i];
        auto value = [&](int count) {
            if (i + count >= argc) usage(flag + " needs " + std::to_string(count) + " value(s)");
        };
        if (flag == "--params") {
            value(1);
            params_path = argv[++i];
        } else if (flag == "--freq-ghz") {
            value(1);
            frequency_ghz = number(flag, argv[++i]);
            if (frequency_ghz <= 0) usage("--freq-ghz must be positive");
        } else if (flag == "--cycles") {
            value(1);
            double count = number(flag, argv[++i]);
            if (count < 1 || count != std::floor(count)) usage("--cycles takes a positive whole number");
            cycles = static_cast<long>(count);
        } else if (flag == "--trace") {
            value(1);
            trace_path = argv[++i];
        } else if (flag == "--temp") {
            value(1);
            temperature = number(flag, argv[++i]);
        } else if (flag == "--reference-start") {
            value(1);
            reference_start = number(flag, argv[++i]);
            if (reference_start < 0 || reference_start > 1) usage("--reference-start takes a fraction from 0 to 1");
        } else if (flag == "--reference-tau") {
            value(1);
            reference_tau = number(flag, argv[++i]);
            if (reference_tau <= 0) usage("--reference-tau must be positive");
        } else if (flag == "--pump-scale") {
            value(1);
            pump_scale = number(flag, argv[++i]);
        } else if (flag == "--range-lo-offset" || flag == "--range-hi-offset") {
            value(1);
            (flag == "--range-lo-offset" ? range_lo_offset : range_hi_offset) = number(flag, argv[++i]);
            offsets_given = true;
        } else if (flag == "--force") {
            value(1);
            forced = static_cast<int>(whole_number(flag, argv[++i]));
            bringup_flags.push_back(flag);
        } else if (flag == "--polls") {
            value(1);
            poll_limit = whole_number(flag, argv[++i]);
            if (poll_limit < 0) usage("--polls must not be negative");
            bringup_flags.push_back(flag);
        } else if (flag == "--settle") {
            value(1);
            settle = whole_number(flag, argv[++i]);
            if (settle < 0 || settle > 0xFFFF) usage("--settle takes 0 to 65535");
            bringup_flags.push_back(flag);
        } else if (flag == "--stuck-early") {
            stuck_early = true;
            bringup_flags.push_back(flag);
        } else if (flag == "--step-ghz") {
            value(1);
            step.frequency = number(flag, argv[++i]) * 1e9;
            if (step.frequency <= 0) usage("--step-ghz must be positive");
            bringup_flags.push_back(flag);
        } else if (flag == "--step-cycle") {
            value(1);
            step.cycle = whole_number(flag, argv[++i]);
            if (step.cycle < 0) usage("--step-cycle must not be negative");
            bringup_flags.push_back(flag);
        } else if (flag == "--from-reset" || flag == "--suite" || flag == "--open" || flag == "--query-vctrl" ||
                   flag == "--bringup" || flag == "--range-step") {
            if (!mode.empty()) usage("one mode only");
            mode = flag;
            int count = (flag == "--open" || flag == "--query-vctrl") ? 2 : flag == "--range-step" ? 1 : 0;
            value(count);
            for (int k = 0; k < count; ++k) operands.push_back(argv[++i]);
        } else {
            usage("unknown option '" + flag + "'");
        }
    }
    if (params_path.empty()) usage("--params is required");
    if (mode.empty()) usage("no mode given");
    if (mode != "--bringup" && !bringup_flags.empty()) usage(bringup_flags.front() + " needs --bringup");
    if (mode == "--bringup" && cycles > 0) usage("--cycles does not apply to --bringup");
    if ((step.cycle >= 0) != (step.frequency > 0)) usage("--step-ghz and --step-cycle go together");
    if (!std::isnan(reference_tau) && std::isnan(reference_start)) usage("--reference-tau needs --reference-start");
    if (!std::isnan(reference_start) && mode != "--from-reset" && mode != "--bringup")
        usage("--reference-start applies to --from-reset and --bringup only");
    if (mode == "--suite" && (pump_scale != 1.0 || offsets_given))
        usage("--pump-scale and the comparator offsets do not apply to --suite");

    Verilated::commandArgs(1, argv);
    try {
        Params params = read_params(params_path);
        if (offsets_given) {
            params.comp_lo_offset = range_lo_offset;
            params.comp_hi_offset = range_hi_offset;
            if (!(params.comp_lo + range_lo_offset < params.comp_hi + range_hi_offset))
                usage("range_lo's trip must lie below range_hi's after the offsets");
        }
        double frequency = frequency_ghz > 0 ? frequency_ghz * 1e9 : 1.0 / params.period;
        if (std::isnan(temperature)) temperature = params.temp;

        if (mode == "--suite") return run_suite(params) == 0 ? 0 : 1;

        if (mode == "--query-vctrl") {
            Loop loop(params);
            loop.temperature = temperature;
            int band = band_number(operands[0]);
            double target = number("delay", operands[1]);
            double v = 0;
            if (!loop.vctrl_for(band, target, v)) {
                std::fprintf(stderr, "horvek_harness: band %d does not reach %.4g s over the vctrl table\n", band,
                             target);
                return 3;
            }
            std::printf("vctrl = %.6f\n", v);
            return 0;
        }

        bool open = mode == "--open";
        Bench bench(params, frequency, !open);
        bench.loop.temperature = temperature;
        bench.loop.pump_gain = pump_scale;
        if (!trace_path.empty()) bench.open_trace(trace_path);
        if (!std::isnan(reference_start)) {
            bench.loop.reference_start = reference_start;
            bench.loop.reference_tau = std::isnan(reference_tau) ? Loop::kReferenceTau : reference_tau;
        }

        if (mode == "--bringup") {
            start_in_reset(bench);
            bench.run(kResetCycles);
            bench.set_reset(false);

            // The reset synchroniser holds the registers for two clk_logic edges after rst_n rises
            // and a write in that time is lost, so the routine starts four clk_logic cycles later.
            bench.run(16);
            if (stuck_early) bench.sense_fault = [](Sense& bits) { bits.early = true; };
            if (settle >= 0) {
                bench.write(kSettle, static_cast<uint32_t>(settle));
                while (!bench.bus_idle()) bench.cycle();
            }
            BringupRun run = run_bringup(bench, forced, static_cast<uint32_t>(poll_limit), step);
            std::printf("result = %d\n", run.result);
            std::printf("band = %d\n", bench.loop.controls.band);
            std::printf("locked = %d\n", bench.locked ? 1 : 0);
            std::printf("search_fail = %d\n", bench.search_fail ? 1 : 0);
            std::printf("relock_fail = %d\n", (bench.status() & kRelockFail) ? 1 : 0);
            std::printf("polls = %u\n", run.polls);
            std::printf("cycles = %ld\n", run.cycles);
            std::printf("vctrl = %.6f\n", bench.loop.vctrl);
            std::printf("error_ps = %.4f\n", bench.loop.error * 1e12);
            return 0;
        }

        if (open) {
            bench.loop.controls = {band_number(operands[0]), false, 0, true};
            double v = number("vctrl", operands[1]);
            if (v < 0 || v > params.vdd) usage("VCTRL must lie between 0 and vdd");
            bench.loop.start(v, false);
            bench.run(cycles > 0 ? cycles : 200);
            std::printf("vctrl = %.6f\n", bench.loop.vctrl);
            std::printf("error_ps = %.4f\n", bench.loop.error * 1e12);
            return 0;
        }

        if (mode == "--range-step") {
            double rate = number("ppm", operands[0]) * 1e-6;
            if (rate == 0) usage("--range-step needs a drift other than 0");
            range_step(bench, rate, cycles > 0 ? cycles : 2000);
            summary(bench);
            return 0;
        }

        long lock_cycle = from_reset(bench, cycles > 0 ? cycles : 1000);
        std::printf("lock_cycle = %ld\n", lock_cycle);
        summary(bench);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "horvek_harness: %s\n", error.what());
        return 2;
    }
}
