// Parameter file of the loop model, as written by the characterisation
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

namespace horvek {

constexpr int kBands = 16;

struct Params {
    std::string corner;
    double vdd = 0;
    double temp = 0;
    double filter_c = 0;
    double reset_pulse = 0;
    double sense_offset = 0;
    double window_early = 0;
    double window_late = 0;
    double comp_lo = 0;
    double comp_hi = 0;
    // optional: offsets added to the comparators' fitted trip points, as a mismatch draw would move them
    double comp_lo_offset = 0;
    double comp_hi_offset = 0;
    std::array<double, 4> ladder{};
    std::vector<double> vgrid;
    // delay[temperature][band][vgrid index], seconds; a band left out of a partial file is empty
    std::map<double, std::vector<std::vector<double>>> delay;
    // bands with delay tables: all of them, unless the file's 'bands' line names fewer
    std::vector<int> bands;
    std::vector<double> pgrid;
    std::vector<double> iup;
    std::vector<double> idn;
    double period = 0;
    // optional: time constant of the bias lines between vctrl and the line (0: none)
    double bias_tau = 0;
};

// Throws std::runtime_error naming the file and line on any fault.
Params read_params(const std::string& path);

// Linear interpolation on an ascending grid, clamped to the end points.
double interpolate(const std::vector<double>& grid, const std::vector<double>& values, double x);

}  // namespace horvek
