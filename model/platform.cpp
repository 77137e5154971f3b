// Platform functions of the bring-up routine on the bench
#include "horvek_platform.h"

#include <stdexcept>

#include "horvek.h"

namespace horvek {

namespace {

// A transfer waits at most for the idle poll in flight and its own two phases.
constexpr long kTransferCycles = 64;

// Nothing may throw through the C routine, so a stuck transfer is noted here and raised once it returns.
Bench* active = nullptr;
ReferenceStep pending;
bool stuck = false;

void advance(Bench& bench) {
    if (pending.cycle >= 0 && bench.loop.cycle + 1 >= pending.cycle) {
        bench.loop.period = 1.0 / pending.frequency;
        pending.cycle = -1;
    }
    bench.cycle();
}

void complete_transfer(Bench& bench) {
    for (long n = 0; !bench.bus_idle(); ++n) {
        if (n == kTransferCycles) {
            stuck = true;
            return;
        }
        advance(bench);
    }
}

}  // namespace

BringupRun run_bringup(Bench& bench, int band, uint32_t poll_limit, const ReferenceStep& step) {
    active = &bench;
    pending = step;
    stuck = false;
    BringupRun run;
    long start = bench.cycles();
    run.result = horvek_bringup(band, poll_limit, &run.polls);
    run.cycles = bench.cycles() - start;
    active = nullptr;
    if (stuck) throw std::runtime_error("a register transfer of the bring-up did not complete");
    return run;
}

}  // namespace horvek

using horvek::active;

extern "C" uint32_t horvek_reg_read(uint32_t offset) {
    active->read(static_cast<uint8_t>(offset));
    horvek::complete_transfer(*active);
    return active->last_read(static_cast<uint8_t>(offset));
}

extern "C" void horvek_reg_write(uint32_t offset, uint32_t value) {
    active->write(static_cast<uint8_t>(offset), value);
    horvek::complete_transfer(*active);
}

extern "C" void horvek_wait_cycles(uint32_t cycles) {
    for (long n = 0; n < 4L * cycles; ++n) horvek::advance(*active);
}
