// The loop model around the Verilated logic
#include "horvek_bench.h"

#include <stdexcept>

#include "Vhorvek_ctrl.h"
#include "verilated.h"

namespace horvek {

Bench::Bench(const Params& params, double frequency, bool logic)
    : loop(params), context_(std::make_unique<VerilatedContext>()), with_logic_(logic) {
    loop.period = 1.0 / frequency;
    logic_ = std::make_unique<Vhorvek_ctrl>(context_.get(), "horvek_ctrl");
    logic_->clk_logic = 0;
    logic_->psel = logic_->penable = logic_->pwrite = 0;
    logic_->paddr = 0;
    logic_->pwdata = 0;

    // Power-up in reset. Verilator starts every flop at 0, so the reset synchroniser never falls at
    // time zero; one clk_logic edge with rst_n low loads the reset values.
    logic_->rst_n = 0;
    logic_->eval();
    logic_->clk_logic = 1;
    logic_->eval();
    logic_->clk_logic = 0;
    logic_->eval();
    reset_asserted_ = true;
    if (with_logic_) loop.controls = outputs();
}

Bench::~Bench() {
    if (logic_) logic_->final();
}

void Bench::set_reset(bool asserted) {
    reset_asserted_ = asserted;
    logic_->rst_n = asserted ? 0 : 1;
    logic_->eval();
    if (asserted) {
        phase_ = Phase::idle;
        transfers_.clear();
        next_pending_ = false;
    }

    // the reset reaches the macro at once, through the logic's flops
    if (with_logic_) {
        loop.controls = outputs();
        locked = logic_->locked;
        search_fail = logic_->search_fail;
    }
}

void Bench::run(long count) {
    for (long i = 0; i < count; ++i) cycle();
}

void Bench::cycle() {
    // outputs of the last logic edge reach the macro from this reference edge on
    if (next_pending_) {
        loop.controls = next_controls_;
        next_pending_ = false;
    }

    loop.step();

    if (with_logic_) {
        // comparators decide on the clk_logic fall; the sense flops on every buf0s edge
        if (comparator_edge(loop.cycle)) {
            comparator_lo_ = loop.range_lo();
            comparator_hi_ = loop.range_hi();
        }
        if (logic_edge(loop.cycle)) logic_cycle();
    }

    trace_row();
    ++cycles_;
}

// One clk_logic rise, half a reference period after this cycle's buf0s edge

void Bench::logic_cycle() {
    sampled = loop.sense;
    if (sense_fault) sense_fault(sampled);
    sampled_range_lo = comparator_lo_;
    sampled_range_hi = comparator_hi_;
    logic_->s2 = sampled.s2;
    logic_->s3 = sampled.s3;
    logic_->s5 = sampled.s5;
    logic_->s8 = sampled.s8;
    logic_->early = sampled.early;
    logic_->late = sampled.late;
    logic_->range_lo = sampled_range_lo;
    logic_->range_hi = sampled_range_hi;

    bus_drive();
    logic_->clk_logic = 0;
    logic_->eval();
    bus_sample();

    logic_->clk_logic = 1;
    logic_->eval();
    next_controls_ = outputs();
    next_pending_ = true;
    locked = logic_->locked;
    search_fail = logic_->search_fail;

    logic_->clk_logic = 0;
    logic_->eval();
}

Controls Bench::outputs() const {
    return {logic_->band, logic_->preset != 0, logic_->level, logic_->arm != 0};
}

// Register port

void Bench::write(uint8_t address, uint32_t data) { transfers_.push_back({true, address, data}); }

void Bench::read(uint8_t address) { transfers_.push_back({false, address, 0}); }

uint32_t Bench::last_read(uint8_t address) const { return reads_[(address >> 2) & 63]; }

void Bench::bus_drive() {
    if (reset_asserted_) {
        phase_ = Phase::idle;
    } else if (phase_ == Phase::setup) {
        phase_ = Phase::access;
    } else if (phase_ == Phase::idle) {
        if (!transfers_.empty()) {
            current_ = transfers_.front();
            transfers_.pop_front();
        } else {
            current_ = {false, kStatus, 0};
        }
        phase_ = Phase::setup;
    }

    logic_->psel = phase_ != Phase::idle;
    logic_->penable = phase_ == Phase::access;
    logic_->pwrite = current_.write;
    logic_->paddr = current_.address;
    logic_->pwdata = current_.data;
}

void Bench::bus_sample() {
    if (phase_ != Phase::access || !logic_->pready) return;
    if (!current_.write) {
        reads_[(current_.address >> 2) & 63] = logic_->prdata;
        if (current_.address == kStatus) {
            status_ = logic_->prdata;
            status_seen_ |= status_;
        }
    }
    phase_ = Phase::idle;
}

// Start from reset

void start_in_reset(Bench& bench) {
    bench.set_reset(true);
    Loop& loop = bench.loop;
    loop.start(loop.vctrl_nearest(loop.controls.band, 1.25 * loop.period), true);
}

long from_reset(Bench& bench, long cycles) {
    start_in_reset(bench);
    long lock_cycle = -1;
    for (long n = 0; n < cycles; ++n) {
        if (n == kResetCycles) bench.set_reset(false);
        bench.cycle();
        if (!bench.locked)
            lock_cycle = -1;
        else if (lock_cycle < 0)
            lock_cycle = bench.loop.cycle;
    }
    return lock_cycle;
}

// Trace

void Bench::open_trace(const std::string& path) {
    trace_.open(path);
    if (!trace_) throw std::runtime_error(path + ": cannot write the trace");
    trace_ << "cycle,time_s,band,vctrl,delay_s,error_s,preset,level,arm,s2,s3,s5,s8,early,late,range_lo,range_hi,"
              "locked,search_done,search_fail\n";
}

void Bench::trace_row() {
    if (!trace_.is_open()) return;
    const Controls& in = loop.controls;
    const Sense& sense = loop.sense;
    char row[400];
    std::snprintf(row, sizeof row, "%ld,%.6e,%d,%.6f,%.6e,%.6e,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d\n", loop.cycle,
                  loop.edge_time, in.band, loop.vctrl, loop.line_delay, loop.error, in.preset, in.level, in.arm,
                  sense.s2, sense.s3, sense.s5, sense.s8, sense.early, sense.late, loop.range_lo(), loop.range_hi(),
                  locked, (status_ & kSearchDone) != 0, search_fail);
    trace_ << row;
}

}  // namespace horvek
