// Parameter file reader
#include "horvek_params.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace horvek {

namespace {

struct Line {
    int number;
    std::string key;
    std::vector<std::string> words;
};

class Reader {
public:
    explicit Reader(std::string path) : path_(std::move(path)) {}

    [[noreturn]] void fail(int line, const std::string& what) const {
        std::ostringstream text;
        text << path_;
        if (line > 0) text << ":" << line;
        text << ": " << what;
        throw std::runtime_error(text.str());
    }

    double number(const Line& line, const std::string& word) const {
        size_t used = 0;
        double value = 0;
        try {
            value = std::stod(word, &used);
        } catch (const std::exception&) {
            fail(line.number, "'" + word + "' is not a number");
        }
        if (used != word.size() || !std::isfinite(value)) fail(line.number, "'" + word + "' is not a number");
        return value;
    }

    std::vector<double> numbers(const Line& line, size_t first) const {
        std::vector<double> values;
        for (size_t i = first; i < line.words.size(); ++i) values.push_back(number(line, line.words[i]));
        return values;
    }

    double scalar(const Line& line) const {
        if (line.words.size() != 1) fail(line.number, line.key + " takes exactly one value");
        return number(line, line.words[0]);
    }

    void ascending(const Line& line, const std::vector<double>& grid) const {
        if (grid.size() < 2) fail(line.number, line.key + " needs at least two points");
        for (size_t i = 1; i < grid.size(); ++i)
            if (!(grid[i] > grid[i - 1])) fail(line.number, line.key + " is not strictly ascending");
    }

    std::string path_;
};

}  // namespace

double interpolate(const std::vector<double>& grid, const std::vector<double>& values, double x) {
    if (x <= grid.front()) return values.front();
    if (x >= grid.back()) return values.back();
    size_t upper = std::upper_bound(grid.begin(), grid.end(), x) - grid.begin();
    size_t lower = upper - 1;
    double fraction = (x - grid[lower]) / (grid[upper] - grid[lower]);
    return values[lower] + fraction * (values[upper] - values[lower]);
}

Params read_params(const std::string& path) {
    Reader reader(path);
    std::ifstream file(path);
    if (!file) reader.fail(0, "cannot open");

    // split into keyed lines
    std::vector<Line> lines;
    std::string text;
    int number = 0;
    while (std::getline(file, text)) {
        ++number;
        size_t hash = text.find('#');
        if (hash != std::string::npos) text.erase(hash);
        std::istringstream words(text);
        Line line{number, "", {}};
        if (!(words >> line.key)) continue;
        for (std::string word; words >> word;) line.words.push_back(word);
        lines.push_back(line);
    }

    Params params;
    std::set<std::string> seen;
    std::vector<const Line*> delay_lines;
    const Line* iup_line = nullptr;
    const Line* idn_line = nullptr;
    const Line* bands_line = nullptr;
    const std::set<std::string> scalars = {"vdd", "temp", "filter_c", "reset_pulse", "sense_offset", "window_early",
                                           "window_late", "comp_lo", "comp_hi", "period", "bias_tau",
                                           "comp_lo_offset", "comp_hi_offset"};

    for (const Line& line : lines) {
        if (line.key != "delay") {
            if (seen.count(line.key)) reader.fail(line.number, "second '" + line.key + "' line");
            seen.insert(line.key);
        }
        if (line.key == "corner") {
            if (line.words.size() != 1) reader.fail(line.number, "corner takes exactly one name");
            params.corner = line.words[0];
        } else if (scalars.count(line.key)) {
            double value = reader.scalar(line);
            if (line.key == "vdd") params.vdd = value;
            if (line.key == "temp") params.temp = value;
            if (line.key == "filter_c") params.filter_c = value;
            if (line.key == "reset_pulse") params.reset_pulse = value;
            if (line.key == "sense_offset") params.sense_offset = value;
            if (line.key == "window_early") params.window_early = value;
            if (line.key == "window_late") params.window_late = value;
            if (line.key == "comp_lo") params.comp_lo = value;
            if (line.key == "comp_hi") params.comp_hi = value;
            if (line.key == "period") params.period = value;
            if (line.key == "bias_tau") params.bias_tau = value;
            if (line.key == "comp_lo_offset") params.comp_lo_offset = value;
            if (line.key == "comp_hi_offset") params.comp_hi_offset = value;
        } else if (line.key == "ladder") {
            std::vector<double> taps = reader.numbers(line, 0);
            if (taps.size() != 4) reader.fail(line.number, "ladder takes four taps (levels 0 to 3)");
            std::copy(taps.begin(), taps.end(), params.ladder.begin());
        } else if (line.key == "vgrid") {
            params.vgrid = reader.numbers(line, 0);
            reader.ascending(line, params.vgrid);
        } else if (line.key == "pgrid") {
            params.pgrid = reader.numbers(line, 0);
            reader.ascending(line, params.pgrid);
        } else if (line.key == "iup") {
            iup_line = &line;
        } else if (line.key == "idn") {
            idn_line = &line;
        } else if (line.key == "delay") {
            delay_lines.push_back(&line);
        } else if (line.key == "bands") {
            bands_line = &line;
        } else {
            reader.fail(line.number, "unknown key '" + line.key + "'");
        }
    }

    for (const char* key : {"corner", "vdd", "temp", "filter_c", "reset_pulse", "sense_offset", "window_early",
                            "window_late", "comp_lo", "comp_hi", "ladder", "vgrid", "pgrid", "iup", "idn", "period"})
        if (!seen.count(key)) reader.fail(0, std::string("missing key '") + key + "'");
    if (delay_lines.empty()) reader.fail(0, "missing key 'delay'");

    // pump tables
    params.iup = reader.numbers(*iup_line, 0);
    params.idn = reader.numbers(*idn_line, 0);
    if (params.iup.size() != params.pgrid.size()) reader.fail(iup_line->number, "iup needs one value per pgrid point");
    if (params.idn.size() != params.pgrid.size()) reader.fail(idn_line->number, "idn needs one value per pgrid point");
    for (double current : params.iup)
        if (current <= 0) reader.fail(iup_line->number, "iup must be positive");
    for (double current : params.idn)
        if (current <= 0) reader.fail(idn_line->number, "idn must be positive");

    // bands with tables
    std::vector<bool> listed(kBands, bands_line == nullptr);
    if (bands_line) {
        for (double value : reader.numbers(*bands_line, 0)) {
            int band = static_cast<int>(value);
            if (band != value || band < 0 || band >= kBands) reader.fail(bands_line->number, "band must be 0 to 15");
            if (!params.bands.empty() && band <= params.bands.back())
                reader.fail(bands_line->number, "bands must be listed once each, in ascending order");
            params.bands.push_back(band);
            listed[band] = true;
        }
        if (params.bands.empty()) reader.fail(bands_line->number, "bands needs at least one band");
    } else {
        for (int band = 0; band < kBands; ++band) params.bands.push_back(band);
    }

    // delay tables, every listed band at every temperature
    std::map<double, std::vector<bool>> filled;
    for (const Line* line : delay_lines) {
        if (line->words.size() != params.vgrid.size() + 2)
            reader.fail(line->number, "delay needs a temperature, a band and one value per vgrid point");
        double temperature = reader.number(*line, line->words[0]);
        double band_value = reader.number(*line, line->words[1]);
        int band = static_cast<int>(band_value);
        if (band != band_value || band < 0 || band >= kBands) reader.fail(line->number, "band must be 0 to 15");
        auto& table = params.delay[temperature];
        auto& done = filled[temperature];
        if (table.empty()) {
            table.assign(kBands, {});
            done.assign(kBands, false);
        }
        if (!listed[band]) reader.fail(line->number, "delay line for a band that the bands line leaves out");
        if (done[band]) reader.fail(line->number, "second delay line for this temperature and band");
        table[band] = reader.numbers(*line, 2);
        for (double delay : table[band])
            if (delay <= 0) reader.fail(line->number, "delays must be positive");
        done[band] = true;
    }
    for (const auto& [temperature, done] : filled)
        for (int band = 0; band < kBands; ++band)
            if (listed[band] && !done[band]) {
                std::ostringstream what;
                what << "no delay line for band " << band << " at " << temperature << " C";
                reader.fail(0, what.str());
            }
    if (!params.delay.count(params.temp)) reader.fail(0, "no delay table at the corner's own temperature");

    // plain sanity
    if (params.vdd <= 0 || params.filter_c <= 0 || params.period <= 0 || params.reset_pulse <= 0)
        reader.fail(0, "vdd, filter_c, period and reset_pulse must be positive");
    if (params.window_early <= 0 || params.window_late <= 0) reader.fail(0, "window delays must be positive");
    if (params.bias_tau < 0) reader.fail(0, "bias_tau must not be negative");
    if (!(params.comp_lo < params.comp_hi)) reader.fail(0, "comp_lo must lie below comp_hi");
    if (!(params.comp_lo + params.comp_lo_offset < params.comp_hi + params.comp_hi_offset))
        reader.fail(0, "comp_lo's trip must lie below comp_hi's after the offsets");
    return params;
}

}  // namespace horvek
