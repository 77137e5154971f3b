// The loop model around the Verilated logic: retiming, register port and trace
#pragma once

#include <cstdint>
#include <deque>
#include <fstream>
#include <functional>
#include <memory>
#include <string>

#include "horvek_model.h"

class VerilatedContext;
class Vhorvek_ctrl;

namespace horvek {

// register map
constexpr uint8_t kCtrl = 0x00;
constexpr uint8_t kStatus = 0x04;
constexpr uint8_t kBand = 0x08;
constexpr uint8_t kSettle = 0x0C;
constexpr uint8_t kSamples = 0x10;

// CTRL fields
constexpr uint32_t kSoftReset = 1u << 0;
constexpr uint32_t kAutoRelock = 1u << 1;
constexpr uint32_t kForceBand = 1u << 2;
constexpr uint32_t kTrackEnable = 1u << 3;
inline uint32_t forced_band(int band) { return static_cast<uint32_t>(band & 15) << 4; }

// STATUS fields
constexpr uint32_t kLocked = 1u << 0;
constexpr uint32_t kSearchDone = 1u << 1;
constexpr uint32_t kSearchFail = 1u << 2;
constexpr uint32_t kLostLock = 1u << 3;
constexpr uint32_t kHarmonicSeen = 1u << 4;
constexpr uint32_t kRangeStepSeen = 1u << 5;
constexpr uint32_t kRelockFail = 1u << 6;

class Bench {
public:
    // With logic false the controls are held as set and the logic never steps (open-loop runs).
    Bench(const Params& params, double frequency, bool logic);
    ~Bench();

    // Reference cycles run so far, and the cycle on which the logic clocks (every fourth)
    long cycles() const { return cycles_; }
    static bool logic_edge(long cycle) { return cycle % 4 == 3; }
    static bool comparator_edge(long cycle) { return cycle % 4 == 1; }

    void set_reset(bool asserted);
    void run(long count);
    void cycle();

    // Register port: queued transfers, STATUS polled while the queue is empty
    void write(uint8_t address, uint32_t data);
    void read(uint8_t address);
    bool bus_idle() const { return transfers_.empty() && phase_ == Phase::idle; }
    uint32_t last_read(uint8_t address) const;
    uint32_t status() const { return status_; }
    uint32_t status_seen() const { return status_seen_; }
    void clear_status_seen() { status_seen_ = 0; }

    // controls of the last logic edge, which reach the macro from the next reference edge
    bool controls_pending() const { return next_pending_; }
    const Controls& next_controls() const { return next_controls_; }

    void open_trace(const std::string& path);

    Loop loop;
    bool locked = false;
    bool search_fail = false;

    // planted sense fault, applied to the bits the logic takes (a stuck or intermittent bit)
    std::function<void(Sense&)> sense_fault;

    // the bits the logic took on its last edge
    Sense sampled;
    bool sampled_range_lo = false;
    bool sampled_range_hi = false;

private:
    enum class Phase { idle, setup, access };
    struct Transfer {
        bool write;
        uint8_t address;
        uint32_t data;
    };

    void logic_cycle();
    Controls outputs() const;
    void bus_drive();
    void bus_sample();
    void trace_row();

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vhorvek_ctrl> logic_;
    bool with_logic_;
    long cycles_ = 0;
    bool reset_asserted_ = false;
    Controls next_controls_;
    bool next_pending_ = false;
    bool comparator_lo_ = false;
    bool comparator_hi_ = false;

    std::deque<Transfer> transfers_;
    Transfer current_{};
    Phase phase_ = Phase::idle;
    uint32_t status_ = 0;
    uint32_t status_seen_ = 0;
    uint32_t reads_[64] = {};

    std::ofstream trace_;
};

constexpr long kResetCycles = 16;

// Asserts reset and starts a running line at the reset band with a 90 degree error (D = 1.25 T, or
// the nearest the band reaches).
void start_in_reset(Bench& bench);

// From reset, released after kResetCycles, for `cycles` in all. Returns the cycle from which locked
// stayed set, or -1.
long from_reset(Bench& bench, long cycles);

}  // namespace horvek
