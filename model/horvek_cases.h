// Self-checking cases of the rtl bench
#pragma once

#include "horvek_params.h"

namespace horvek {

// Prints one line a case, then the counts; returns the number of failed cases.
int run_suite(const Params& params);

}  // namespace horvek
