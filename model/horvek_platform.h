// The bring-up routine of sw/ run against the bench
#pragma once

#include <cstdint>

#include "horvek_bench.h"

namespace horvek {

struct BringupRun {
    int result = 0;
    uint32_t polls = 0;
    long cycles = 0;  // reference cycles from the call to the return
};

// Reference change at a given reference cycle of the bench (none while cycle < 0)
struct ReferenceStep {
    long cycle = -1;
    double frequency = 0;
};

// Calls horvek_bringup() with the register port and the waits on this bench. Every register access
// runs the bench until its APB transfer has completed, as the bus would.
BringupRun run_bringup(Bench& bench, int band, uint32_t poll_limit, const ReferenceStep& step = {});

}  // namespace horvek
