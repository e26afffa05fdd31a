// Purlin link model

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>

#include "link_run.h"
#include "params.h"
#include "scenarios.h"

using namespace purlin;

namespace {

// Read the options and refuse a run that cannot go ahead
Options parse_options(int argc, char **argv) {
    Options o;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw UsageError(arg + " needs a value");
            return argv[++i];
        };
        if (arg == "--params") o.params = value();
        else if (arg == "--far-params") o.far_params = value();
        else if (arg == "--scenario") o.scenario = value();
        else if (arg == "--report") o.report = value();
        else if (arg == "--trace") o.trace = value();
        else if (arg == "--bathtub") o.bathtub = value();
        else if (arg == "--lane-offsets") o.lane_offsets = value();
        else if (arg == "--record") o.record = value();
        else if (arg == "--host") o.host = value();
        else if (arg == "--seed") {
            std::string v = value();
            char *end = nullptr;
            o.seed = std::strtoull(v.c_str(), &end, 10);
            if (v.empty() || *end) throw UsageError("--seed needs a whole number, got '" + v + "'");
        } else if (arg == "--limit-us") {
            std::string v = value();
            char *end = nullptr;
            o.limit_us = std::strtod(v.c_str(), &end);
            if (v.empty() || *end || !std::isfinite(o.limit_us) || o.limit_us <= 0)
                throw UsageError("--limit-us needs a positive number, got '" + v + "'");
        } else throw UsageError("unknown option '" + arg + "'");
    }
    if (o.params.empty()) throw UsageError("--params FILE is required");
    if (o.scenario.empty()) throw UsageError("--scenario NAME is required");
    if (std::find(kScenarios.begin(), kScenarios.end(), o.scenario) == kScenarios.end())
        throw UsageError("unknown scenario '" + o.scenario + "'");
    if (o.scenario == "drift" && o.far_params.empty()) throw UsageError("scenario drift needs --far-params FILE");
    if (o.scenario == "offset" && o.lane_offsets.empty()) throw UsageError("scenario offset needs --lane-offsets FILE");
    if (o.scenario != "offset" && !o.lane_offsets.empty())
        throw UsageError("--lane-offsets serves only the offset scenario");
    if (o.host != "cpp" && o.host != "firmware")
        throw UsageError("unknown host '" + o.host + "', expected cpp or firmware");
    if (o.host == "firmware" && std::find(kCppHostOnly.begin(), kCppHostOnly.end(), o.scenario) != kCppHostOnly.end())
        throw UsageError("scenario " + o.scenario + " needs the C++ host, which " +
                         (o.scenario == "slip" ? "writes a wrong map on purpose" : "restarts trainings inside a state"));
    return o;
}

}  // namespace

int main(int argc, char **argv) {
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    try {
        Options o = parse_options(argc, argv);
        return run_model(o);
    } catch (const UsageError &e) {
        std::fprintf(stderr, "model: error: %s\n", e.what());
        std::fprintf(stderr, "usage: purlin_model --params FILE [--far-params FILE] --scenario NAME [--report FILE] "
                             "[--trace FILE] [--bathtub FILE] [--seed N] [--lane-offsets FILE] [--limit-us US] "
                             "[--host cpp|firmware] [--record FILE]\n");
        return 2;
    } catch (const ParamsError &e) {
        std::fprintf(stderr, "model: error: %s\n", e.what());
        return 2;
    }
}
