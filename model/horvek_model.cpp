// Phase-domain model of the Horvek loop
#include "horvek_model.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace horvek {

namespace {
constexpr size_t kHistory = 16;
}

Loop::Loop(const Params& params) : temperature(params.temp), period(params.period), params_(params) {}

// Line delay

double Loop::delay_at(int band, double v, double temp) const {
    const auto& tables = params_.delay;
    if (band < 0 || band >= kBands || tables.begin()->second[band].empty())
        throw std::runtime_error("no delay table for band " + std::to_string(band));
    auto above = tables.lower_bound(temp);
    if (above == tables.end()) return interpolate(params_.vgrid, std::prev(above)->second[band], v);
    if (above == tables.begin() || above->first == temp) return interpolate(params_.vgrid, above->second[band], v);
    auto below = std::prev(above);
    double low = interpolate(params_.vgrid, below->second[band], v);
    double high = interpolate(params_.vgrid, above->second[band], v);
    double fraction = (temp - below->first) / (above->first - below->first);
    return low + fraction * (high - low);
}

double Loop::delay(int band, double v) const { return delay_at(band, v, temperature); }

double Loop::up_current(double v) const { return interpolate(params_.pgrid, params_.iup, v); }

double Loop::down_current(double v) const { return interpolate(params_.pgrid, params_.idn, v); }

bool Loop::vctrl_for(int band, double target_delay, double& v) const {
    double low = params_.vgrid.front();
    double high = params_.vgrid.back();
    double slow = delay(band, low);
    double fast = delay(band, high);
    if (target_delay > std::max(slow, fast) || target_delay < std::min(slow, fast)) return false;

    // bisection; more vctrl means a shorter line
    for (int i = 0; i < 60; ++i) {
        double middle = 0.5 * (low + high);
        if (delay(band, middle) > target_delay)
            low = middle;
        else
            high = middle;
    }
    v = 0.5 * (low + high);
    return true;
}

double Loop::reference_shortfall(double time) const {
    if (reference_tau <= 0) return 0;
    return (1 - reference_start) * 0.5 * params_.vdd * std::exp(-std::max(time, 0.0) / reference_tau);
}

double Loop::vctrl_nearest(int band, double target_delay) const {
    double v = 0;
    if (vctrl_for(band, target_delay, v)) return v;
    return target_delay > delay(band, params_.vgrid.front()) ? params_.vgrid.front() : params_.vgrid.back();
}

// Start and step

void Loop::start(double vctrl_start, bool running) {
    vctrl = vctrl_start;
    line_vctrl = vctrl_start;
    cycle = -1;
    next_edge_ = 0;
    detector_ = Detector{};
    armed_ = false;
    history_.clear();
    feedback_.clear();
    if (!running) return;

    double line = delay(controls.band, line_vctrl + reference_shortfall(0)) * delay_scale;
    for (size_t back = kHistory; back >= 1; --back) {
        double time = -static_cast<double>(back) * period;
        history_.push_back({time, 0.5 * period, line});
        if (time + line > -period + params_.reset_pulse) feedback_.push_back(time + line);
    }
}

void Loop::step() {
    ++cycle;
    edge_time = next_edge_;
    next_edge_ = edge_time + period;
    double window_end = edge_time + params_.reset_pulse;

    // arming
    if (!controls.arm) {
        detector_ = Detector{};
        armed_ = false;
    } else if (!armed_) {
        detector_ = Detector{};
        armed_ = true;
    }

    // detector events up to the reset after this reference edge
    std::sort(feedback_.begin(), feedback_.end());
    bool reference_done = false;
    size_t used = 0;
    while (true) {
        bool feedback_next = used < feedback_.size() && feedback_[used] < window_end &&
                             (reference_done || feedback_[used] < edge_time);
        if (feedback_next) {
            detector_edge(false, feedback_[used]);
            ++used;
        } else if (!reference_done) {
            detector_edge(true, edge_time);
            reference_done = true;
        } else {
            break;
        }
    }
    feedback_.erase(feedback_.begin(), feedback_.begin() + used);

    // a pulse still open at the window's end delivers its charge so far
    if (detector_.up && detector_.up_since < window_end) {
        pump(window_end - detector_.up_since, 0);
        detector_.up_since = window_end;
    }
    if (detector_.down && detector_.down_since < window_end) {
        pump(0, window_end - detector_.down_since);
        detector_.down_since = window_end;
    }

    // preset ladder
    if (controls.preset) {
        double target = params_.ladder[controls.level & 3];
        vctrl = target + (vctrl - target) * std::exp(-period / kPresetTau);
    }

    // bias lines
    // line_vctrl is where the bias stands at this reset. The edge crosses stage k about
    // (k - 1/2) D / 8 after its launch, so it sees the step toward vctrl only in part, averaged
    // over its eight stages, and the bias goes on settling through the period.
    double seen_vctrl = vctrl;
    if (params_.bias_tau > 0) {
        double flight = line_delay > 0 ? line_delay : period;
        double held = 0;
        for (int stage = 1; stage <= 8; ++stage) {
            double after = std::max(0.0, (stage - 0.5) * flight / 8 - params_.reset_pulse);
            held += std::exp(-after / params_.bias_tau) / 8;
        }
        seen_vctrl = vctrl + (line_vctrl - vctrl) * held;
        line_vctrl = vctrl + (line_vctrl - vctrl) * std::exp(-period / params_.bias_tau);
    } else {
        line_vctrl = vctrl;
    }

    // launch this edge
    line_delay = delay(controls.band, seen_vctrl + reference_shortfall(edge_time)) * delay_scale;
    history_.push_back({edge_time, 0.5 * period, line_delay});
    if (history_.size() > kHistory) history_.pop_front();
    feedback_.push_back(edge_time + line_delay);
    error = line_delay - period;

    // sense flops on the buf0s edge; a data edge up to sense_offset late still reads 1
    double sample = edge_time + params_.sense_offset;
    sense.s2 = tap_level(2, sample);
    sense.s3 = tap_level(3, sample);
    sense.s5 = tap_level(5, sample);
    sense.s8 = tap_level(8, sample);
    sense.early = tap_level(8, sample - params_.window_early);
    sense.late = !tap_level(8, sample + params_.window_late);
}

// Armed three-state detector

void Loop::detector_edge(bool reference, double time) {
    if (!controls.arm) return;

    // an edge that lands in the reset pulse is lost
    if (time < detector_.reset_until) return;

    if (reference) {
        if (!detector_.enabled || detector_.up) return;
        detector_.up = true;
        detector_.up_since = time;
    } else {
        detector_.enabled = true;
        if (detector_.down) return;
        detector_.down = true;
        detector_.down_since = time;
    }

    if (detector_.up && detector_.down) {
        double end = time + params_.reset_pulse;
        pump(end - detector_.up_since, end - detector_.down_since);
        detector_.up = detector_.down = false;
        detector_.reset_until = end;
    }
}

void Loop::pump(double up_time, double down_time) {
    if (controls.preset) return;
    double charge = up_current(vctrl) * up_time - down_current(vctrl) * down_time;
    vctrl += pump_gain * charge / params_.filter_c;
    vctrl = std::clamp(vctrl, 0.0, params_.vdd);
}

// Level of a 50% duty tap at a given time, from the edges launched so far

bool Loop::tap_level(int tap, double time) const {
    double latest = -std::numeric_limits<double>::infinity();
    bool level = false;
    for (const Launch& launch : history_) {
        double offset = tap * launch.delay / 8;
        double rise = launch.time + offset;
        double fall = launch.time + launch.half + offset;
        if (rise <= time && rise > latest) {
            latest = rise;
            level = true;
        }
        if (fall <= time && fall > latest) {
            latest = fall;
            level = false;
        }
    }
    return level;
}

}  // namespace horvek
