// Link model scenarios
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace purlin {

// Every scenario the model runs
extern const std::vector<std::string> kScenarios;

// Scenarios in which the C++ host writes a wrong map on purpose or restarts a training inside a state
extern const std::vector<std::string> kCppHostOnly;

// Options of one run, as given on the command line
struct Options {
    std::string params, far_params, scenario, report, trace, bathtub, lane_offsets, record;
    std::string host = "cpp";
    uint64_t seed = 1;
    double limit_us = 0;
};

// Set up one scenario, run it, check it and write its figures, and return the exit code
int run_model(const Options &o);

}  // namespace purlin
