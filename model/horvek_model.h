// Phase-domain model of the Horvek loop, stepped once a reference cycle
#pragma once

#include <deque>
#include <vector>

#include "horvek_params.h"

namespace horvek {

// What the logic drives into the macro
struct Controls {
    int band = 0;
    bool preset = true;
    int level = 1;
    bool arm = false;
};

// Sense flop outputs on one buf0s edge
struct Sense {
    bool s2 = false, s3 = false, s5 = false, s8 = false;
    bool early = false, late = false;
};

class Loop {
public:
    explicit Loop(const Params& params);

    // line and pump tables
    double delay(int band, double vctrl) const;
    double delay_at(int band, double vctrl, double temperature) const;
    double up_current(double vctrl) const;
    double down_current(double vctrl) const;
    bool vctrl_for(int band, double target_delay, double& vctrl) const;
    double vctrl_nearest(int band, double target_delay) const;

    // Clears the detector and the edge history. With running set, the line is taken to have carried
    // the current controls and vctrl for many cycles before reference edge 0; otherwise it is idle.
    void start(double vctrl_start, bool running);

    // Moves the next reference edge (phase step of the reference)
    void shift_next_edge(double seconds) { next_edge_ += seconds; }

    // One reference cycle: the detector and pump up to the reset after this edge, the preset, the
    // launch of this edge into the line and the sense flops on its buf0s edge.
    void step();

    bool range_lo() const { return vctrl < trip_lo(); }
    bool range_hi() const { return vctrl > trip_hi(); }
    double trip_lo() const { return params_.comp_lo + params_.comp_lo_offset; }
    double trip_hi() const { return params_.comp_hi + params_.comp_hi_offset; }
    const Params& params() const { return params_; }

    // inputs, may change between steps
    Controls controls;
    double temperature;
    double period;
    double pump_gain = 1.0;
    // every delay read from the tables is multiplied by this (a slow drift of the line)
    double delay_scale = 1.0;

    // 0.5 vdd reference of the bias pair, settling from reference_start (a fraction of 0.5 vdd) at
    // edge 0 with reference_tau; off while reference_tau is 0. The line sees vctrl raised by the
    // shortfall, because the pair steers on vctrl against this reference.
    double reference_start = 1.0;
    double reference_tau = 0;
    double reference_shortfall(double time) const;

    // state and results of the last step; the line follows line_vctrl, vctrl behind the bias lag
    double vctrl = 0;
    double line_vctrl = 0;
    long cycle = -1;
    double edge_time = 0;
    double line_delay = 0;
    double error = 0;
    Sense sense;

    // preset ladder time constant (tap source resistance into the filter capacitor)
    static constexpr double kPresetTau = 0.7e-9;

    // the bias reference's filter at tt: the 400 kohm divider (200 kohm) and 100 kohm into 1 pF
    static constexpr double kReferenceTau = 0.3e-6;

private:
    struct Launch {
        double time;
        double half;
        double delay;
    };

    struct Detector {
        bool enabled = false;
        bool up = false;
        bool down = false;
        double up_since = 0;
        double down_since = 0;
        double reset_until = -1;
    };

    void detector_edge(bool reference, double time);
    void pump(double up_time, double down_time);
    bool tap_level(int tap, double time) const;

    Params params_;
    Detector detector_;
    std::deque<Launch> history_;
    std::vector<double> feedback_;
    double next_edge_ = 0;
    bool armed_ = false;
};

}  // namespace horvek
