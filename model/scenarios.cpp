// Link model scenarios

#include "scenarios.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "link.h"
#include "link_run.h"
#include "params.h"

namespace purlin {

// Scenario names
const std::vector<std::string> kScenarios = {"normal", "repair", "calfail", "slicer_gap", "skew", "slip",
                                             "align", "deadclock", "opposite", "drift", "offset", "retrain",
                                             "retrain_spares", "clockstop", "toomanybad", "slowest",
                                             "retrain_edge"};
const std::vector<std::string> kCppHostOnly = {"slip", "retrain"};

namespace {

// Stimuli that every scenario starts from, lane 0 without any
std::array<LaneStimulus, kLanes> base_lanes(uint64_t seed) {
    std::mt19937_64 rng(seed * 104729 + 3);
    std::normal_distribution<double> skew(0, 20), mismatch(0, 15), residue(0, 4.5);
    std::array<LaneStimulus, kLanes> lanes;
    for (int p = 1; p < kLanes; ++p) {
        lanes[p].skew_ps = skew(rng);
        lanes[p].mismatch_mv = mismatch(rng);
        lanes[p].residue_mv[0] = residue(rng);
        lanes[p].residue_mv[1] = residue(rng);
    }
    return lanes;
}

// Whether some trim code puts both slicers inside the calibration window
bool offset_reachable(const std::vector<std::array<double, 2>> &table, double step_mv) {
    return std::any_of(table.begin(), table.end(), [&](const std::array<double, 2> &o) {
        return std::fabs(o[0]) < 2 * step_mv && std::fabs(o[1]) < 2 * step_mv;
    });
}

// One receiver's measured offsets: the ladder's tap step, the preamp's gain and each slicer's
// input-referred offset at every trim code
struct LaneOffsets {
    double vref_step_mv = 0, preamp_gain = 0;
    std::vector<std::array<double, 2>> table;
};

LaneOffsets read_lane_offsets(const std::string &path) {
    std::ifstream in(path);
    if (!in) throw UsageError("cannot read lane offsets " + path);
    LaneOffsets result;
    result.table.assign(128, {NAN, NAN});
    std::vector<bool> seen(128, false);
    std::string line;
    int number = 0;
    auto where = [&] { return path + " line " + std::to_string(number); };
    while (std::getline(in, line)) {
        ++number;
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        std::string key;
        if (!(words >> key)) continue;
        double a = 0, b = 0;
        std::string rest;
        if (key == "vref_step_mv" || key == "preamp_gain") {
            if (!(words >> a) || (words >> rest) || !std::isfinite(a) || a <= 0)
                throw UsageError(where() + ": " + key + " needs one positive number");
            (key == "vref_step_mv" ? result.vref_step_mv : result.preamp_gain) = a;
            continue;
        }
        char *end = nullptr;
        long code = std::strtol(key.c_str(), &end, 10);
        if (*end || code < 0 || code > 127) throw UsageError(where() + ": expected a code from 0 to 127, got '" + key + "'");
        if (!(words >> a >> b) || (words >> rest) || !std::isfinite(a) || !std::isfinite(b))
            throw UsageError(where() + ": code " + key + " needs the even and odd offsets in mV");
        if (seen[code]) throw UsageError(where() + ": code " + key + " given twice");
        seen[code] = true;
        result.table[code] = {a, b};
    }
    if (result.vref_step_mv <= 0 || result.preamp_gain <= 0)
        throw UsageError(path + ": vref_step_mv and preamp_gain are required");
    for (int code = 0; code < 128; ++code)
        if (!seen[code]) throw UsageError(path + ": no offsets for code " + std::to_string(code));
    return result;
}

// Scale the transmitter's levels and the receiver's ladder by their rails
Params rails(const Params &p, double tx, double rx) {
    Params s = p;
    s.pulse_low_mv *= tx;
    for (auto &v : s.pulse_mv) v *= tx;
    s.vmid_mv *= tx;
    s.vref_mv *= rx;
    s.vref_step_mv *= rx;
    return s;
}

class Checker {
  public:
    int failures = 0;
    void expect(bool ok, const std::string &what) {
        if (ok) return;
        ++failures;
        std::printf("model: FAIL %s\n", what.c_str());
    }
};

// Sampling phase of a lane's slicer after its decided bit's slot start
double lane_phase(const Params &p, const LaneStimulus &s, double code, int slicer) {
    double clock = p.clock_pad_ps + p.clock_rx_ps + 10 * kForwardedPeriod;
    double line = slicer ? p.deskew_sclk_b.at(code) : p.deskew_sclk.at(code);
    return decided_phase_ps(p, clock + line - p.front_end_ps - 3500 - s.skew_ps);
}

struct LaneEye {
    double log10_ber, margin_ps, margin_mv, threshold[2], phase[2];
};

LaneEye lane_eye(const Params &p, const LaneStimulus &s, int trim, int code, bool ladder) {
    LaneEye eye{};
    double reference = ladder ? p.vref_mv : p.vmid_mv;
    double logs[2];
    eye.margin_ps = eye.margin_mv = 1e9;
    for (int k = 0; k < 2; ++k) {
        eye.phase[k] = lane_phase(p, s, code, k);
        eye.threshold[k] = reference + lane_offset_mv(p, trim, s, k);
        logs[k] = eye_point(p, eye.phase[k], eye.threshold[k], noise_sigma_mv(p), kJitterPs).log10_ber;
        Margin m = margin_at(p, eye.phase[k], eye.threshold[k]);
        eye.margin_ps = std::min(eye.margin_ps, m.ps);
        eye.margin_mv = std::min(eye.margin_mv, m.mv);
    }

    // Average the two slicers' rates in the log domain, which never underflows
    double top = std::max(logs[0], logs[1]);
    eye.log10_ber = top + std::log10(0.5 * (1.0 + std::pow(10.0, std::min(logs[0], logs[1]) - top)));
    return eye;
}

// Trim code that the logic drives while the deskew training runs
int sweep_trim(uint32_t lane, uint32_t sweep) {
    int trim = int(lane & 0x7F);
    if (lane & (kCalFail | kCalOpposite)) return trim;
    return std::min(127, trim + int(sweep & 0x7F));
}

// Runs of codes, scanned every 0.1 code, at which both slicers see an open eye without noise
std::vector<std::pair<double, double>> passing_runs(const Params &p, const LaneStimulus &s, int trim) {
    std::vector<std::pair<double, double>> runs;
    bool open = false;
    for (int i = 0; i <= 1260; ++i) {
        double code = i * 0.1;
        bool ok = true;
        for (int k = 0; k < 2 && ok; ++k) {
            double threshold = p.vmid_mv + lane_offset_mv(p, trim, s, k);
            ok = eye_slack_mv(p, lane_phase(p, s, code, k), threshold) > 0;
        }
        if (ok && !open) runs.push_back({code, code});
        if (ok) runs.back().second = code;
        open = ok;
    }
    return runs;
}

// Centre of the lowest complete run, which starts after a fail and ends at a fail
double lowest_centre(const std::vector<std::pair<double, double>> &runs) {
    for (const auto &[first, last] : runs) {
        if (first <= 0.0) continue;
        if (last >= 126.0) break;
        return 0.5 * (first + last);
    }
    return -1;
}

double true_centre(const Params &p, const LaneStimulus &s, int trim) { return lowest_centre(passing_runs(p, s, trim)); }

// Eye at the end of the line
// The sweep decides from one 64-bit PRBS window at code 0 whether a lane's lowest run touches the
// end of the line, and the window's noise and jitter make that read random when the noise-free
// eye's edge lies at code 0. Such a lane may take the lowest eye or the next one up, and the
// skew check accepts either. It judges every other lane as before.
struct EndOfLine {
    bool at_end = false;
    double slack_mv = 0, limit_mv = 0, other_centre = -1;
};

constexpr double kEndSigmas = 3.0;

EndOfLine end_of_line(const Params &p, const LaneStimulus &s, int trim,
                      const std::vector<std::pair<double, double>> &runs) {
    EndOfLine end;
    end.slack_mv = 1e9;
    double slope = 0;
    for (int k = 0; k < 2; ++k) {
        double threshold = p.vmid_mv + lane_offset_mv(p, trim, s, k);
        double phase = lane_phase(p, s, 0.0, k);
        end.slack_mv = std::min(end.slack_mv, eye_slack_mv(p, phase, threshold));
        slope = std::max(slope, std::fabs(eye_slack_mv(p, phase + 0.5, threshold) -
                                          eye_slack_mv(p, phase - 0.5, threshold)));
    }
    double sigma = std::sqrt(std::pow(noise_sigma_mv(p), 2) + std::pow(slope * kJitterPs, 2));
    end.limit_mv = kEndSigmas * sigma;
    end.at_end = std::fabs(end.slack_mv) < end.limit_mv;
    if (!end.at_end) return end;

    // Take the run the sweep would choose had code 0 read the other way
    if (runs.empty()) return end;
    if (runs[0].first <= 0.0) {
        // Code 0 passes, so a read of fail makes the run from code 0 complete from code 1, if it reaches it
        if (runs[0].second >= 1.0 && runs[0].second < 126.0) end.other_centre = 0.5 * (1.0 + runs[0].second);
    } else if (runs.size() > 1 && runs[1].second < 126.0) {
        // Code 0 fails, so a read of pass joins the lowest eye to the end and leaves the next one
        end.other_centre = 0.5 * (runs[1].first + runs[1].second);
    }
    return end;
}

// Lowest complete run of a lane, or -1 and -1 when it has none
std::pair<double, double> lowest_complete(const std::vector<std::pair<double, double>> &runs) {
    for (const auto &[first, last] : runs) {
        if (first <= 0.0) continue;
        if (last >= 126.0) break;
        return {first, last};
    }
    return {-1, -1};
}

// Trim the offset loop walks a lane to without noise, from code 64 in strides of 4
int settled_trim(const Params &p, const LaneStimulus &s) {
    double window = 2 * p.vref_step_mv;
    int code = 64;
    for (int step = 0; step < 40 && code > 0 && code < 127; ++step) {
        double even = lane_offset_mv(p, code, s, 0), odd = lane_offset_mv(p, code, s, 1);
        if (std::fabs(even) < window && std::fabs(odd) < window) break;
        code += std::max(even, odd) > 0 ? 4 : -4;
    }
    return std::clamp(code, 0, 127);
}

// Replica points that the lock's scan finds without noise, both 0 when it finds none
struct ReplicaPoints {
    int r = 0, r_prime = 0;
};

ReplicaPoints replica_scan(const Params &p) {
    double period = double(kForwardedPeriod), high = p.clock_duty * period;
    auto high_at = [&](int code, double offset) {
        double phase = std::fmod(offset - p.replica.at(code), period);
        return (phase < 0 ? phase + period : phase) < high;
    };
    ReplicaPoints points;
    bool rising = true, previous = high_at(14, 0.0);
    for (int code = 15; code <= 127; ++code) {
        bool now = high_at(code, rising ? 0.0 : high);
        if (!previous && now && rising) {
            points.r = code;
            rising = false;
            now = high_at(code, high);
        } else if (!previous && now) {
            points.r_prime = code;
            return points;
        }
        previous = now;
    }
    return {};
}

struct Figures {
    std::vector<std::pair<std::string, double>> list;
    void add(const std::string &name, double value) { list.emplace_back(name, value); }
};

std::string hex(uint32_t value, int digits) {
    char text[16];
    std::snprintf(text, sizeof text, "%0*x", digits, value);
    return text;
}

// Calibration window of a trimmed slicer, widened by 1 mV for the majority of 15 noisy decisions
double window_mv(const Params &p) { return 2 * p.vref_step_mv + 1.0; }

// Check that each lane in the map was trimmed inside the calibration window, and return the worst residual
double residual_checks(Checker &check, const Params &p, const Setup &setup, const std::array<uint32_t, kLanes> &lane,
                       const std::array<uint32_t, kLogical> &map, const std::string &label, int *worst_lane = nullptr) {
    double worst = 0;
    for (int k = 0; k < kLogical; ++k) {
        int physical = int(map[k]);
        if (physical >= kLanes) continue;
        int trim = int(lane[physical] & 0x7F);
        for (int slicer = 0; slicer < 2; ++slicer) {
            double residual = lane_offset_mv(p, trim, setup.lanes[physical], slicer);
            if (std::fabs(residual) > std::fabs(worst)) {
                worst = residual;
                if (worst_lane) *worst_lane = physical;
            }
            char text[160];
            std::snprintf(text, sizeof text,
                          ": lane %d in use left its %s slicer at %+.2f mV at trim %d, outside the window of "
                          "+-%.2f mV",
                          physical, slicer ? "odd" : "even", residual, trim, window_mv(p));
            check.expect(std::fabs(residual) < window_mv(p), label + text);
        }
    }
    return worst;
}

// Compare every retrain of one set-up with its first training
void retrain_checks(Checker &check, const Params &p, const Setup &setup, const Result &res, uint32_t expected_mask,
                    const std::string &label) {
    size_t expected = 1 + setup.retrains.size();
    check.expect(res.trainings.size() == expected, label + ": " + std::to_string(res.trainings.size()) + " of " +
                                                       std::to_string(expected) + " trainings ran");
    check.expect(!res.stopped_at_limit, label + ": the run reached its limit of " +
                                            std::to_string(int(setup.limit_us)) + " us before it finished");
    check.expect(res.deskew_mismatches == 0, label + ": deskew_en and deskew_code disagreed");
    if (res.trainings.empty()) return;
    const Training &first = res.trainings[0];
    for (size_t i = 0; i < res.trainings.size(); ++i) {
        const Training &t = res.trainings[i];
        std::string name = label + (i == 0 ? std::string(" first training") :
                                    " retrain " + std::to_string(i) +
                                        (t.restart_in < 0 ? std::string(" from LINK_UP") :
                                                            " restarted in " + state_name(t.restart_in)));
        check.expect(t.link_up, name + ": expected LINK_UP, saw " + status_names(t.status));
        check.expect(!(t.status & kTimeout), name + ": a state timed out (" + status_names(t.status) + ")");
        if (t.restart_in >= 0)
            check.expect(t.restarted_from == t.restart_in,
                         name + ": the host restarted it in " +
                             (t.restarted_from < 0 ? std::string("no state") : state_name(t.restarted_from)));
        check.expect(t.ctrl_read, name + ": the host never read CTRL after the sequencer left IDLE");
        check.expect(!(t.ctrl_started & (kFramedReady | kMapWritten)),
                     name + ": CTRL read 0x" + hex(t.ctrl_started, 2) +
                         " after the sequencer left IDLE, with FRAMED_READY or MAP_WRITTEN still set");
        if (!t.link_up) continue;
        check.expect(t.flagged == expected_mask,
                     name + ": expected flagged lanes 0x" + hex(expected_mask, 5) + ", saw 0x" + hex(t.flagged, 5));
        check.expect(t.training_us <= 20.0, name + ": training took " + std::to_string(t.training_us) +
                                                " us, the specification allows 20 us");
        check.expect(t.latency_found, name + ": rx_data never matched tx_data on all 16 lanes at one latency");
        check.expect(t.bits >= setup.mission_words * 256, name + ": expected at least " +
                                                              std::to_string(setup.mission_words * 256) +
                                                              " bits compared, saw " + std::to_string(t.bits));
        check.expect(t.errors == 0, name + ": expected zero errors, saw " + std::to_string(t.errors) + " in " +
                                        std::to_string(t.bits) + " bits");
        check.expect(t.saw_want_framed && t.saw_want_map,
                     name + ": the training passed WAIT_FRAMED or REPAIR before the host saw WANT_FRAMED and "
                            "WANT_MAP");
        int worst_lane = -1;
        double worst = residual_checks(check, p, setup, t.lane, t.map, name, &worst_lane);

        // Hold the retrain to the first training's map, codes and lane flags. The offset loop stops at
        // the first code inside the window, so a lane whose residual sits at the window's edge may stop
        // one stride of 4 codes from where it stopped before.
        bool same_map = t.map == first.map;
        check.expect(same_map, name + ": the repair map differs from the first training's");
        int largest = 0, largest_lane = -1, largest_deskew = 0;
        for (int k = 0; k < kLogical; ++k) {
            int lane = int(t.map[k]);
            if (lane >= kLanes) continue;
            int change = int(t.lane[lane] & 0x7F) - int(first.lane[lane] & 0x7F);
            int deskew = int(t.codes[lane] & 0x7F) - int(first.codes[lane] & 0x7F);
            if (std::abs(change) > std::abs(largest)) largest = change, largest_lane = lane;
            if (std::abs(deskew) > std::abs(largest_deskew)) largest_deskew = deskew;
            check.expect(std::abs(change) <= 4, name + ": lane " + std::to_string(lane) + " trimmed to code " +
                                                    std::to_string(t.lane[lane] & 0x7F) + ", the first training to " +
                                                    std::to_string(first.lane[lane] & 0x7F));
            check.expect(std::abs(deskew) <= 1, name + ": lane " + std::to_string(lane) + " trained deskew code " +
                                                    std::to_string(t.codes[lane] & 0x7F) + ", the first training " +
                                                    std::to_string(first.codes[lane] & 0x7F));
            uint32_t flags = t.lane[lane] & 0x7F000000u, first_flags = first.lane[lane] & 0x7F000000u;
            check.expect(flags == first_flags && (flags & kTrained) && !(flags & (kFrameFail | kWrongLane)),
                         name + ": lane " + std::to_string(lane) + " in use shows " + flag_names(t.lane[lane]) +
                             ", the first training " + flag_names(first.lane[lane]));
        }
        std::printf("model: %s: LINK_UP in %.3f us, flagged 0x%05x, worst residual %+.2f mV on lane %d, %ld errors "
                    "in %ld bits\n",
                    name.c_str(), t.training_us, t.flagged, worst, worst_lane, t.errors, t.bits);
        if (i > 0)
            std::printf("model: %s: map %s, largest trim change %+d codes%s, largest deskew change %+d codes\n",
                        name.c_str(), same_map ? "unchanged" : "changed", largest,
                        largest_lane < 0 ? "" : (" on lane " + std::to_string(largest_lane)).c_str(), largest_deskew);
    }
}

// Registers read back at the end of a run, for comparing one host's training with another's
void write_record(const Options &o, const Params &near, const Result &r, int failures) {
    std::ofstream out(o.record);
    if (!out) throw UsageError("cannot write " + o.record);
    int trainings = int(std::count_if(r.trainings.begin(), r.trainings.end(),
                                      [](const Training &t) { return t.link_up; }));
    out << "# purlin training record: " << o.scenario << " at " << near.corner << " (" << o.params << "), seed "
        << o.seed << ", host " << o.host << "\n";
    out << "scenario " << o.scenario << "\n";
    out << "host " << o.host << "\n";
    out << "seed " << o.seed << "\n";
    out << "failures " << failures << "\n";
    out << "trainings " << trainings << "\n";
    out << "status 0x" << hex(r.status, 8) << "\n";
    out << "flagged 0x" << hex(r.flagged, 5) << "\n";
    for (int p = 0; p < kLanes; ++p)
        out << "lane " << p << " 0x" << hex(r.lane[p], 8) << " 0x" << hex(r.codes[p], 8) << "\n";
    for (int k = 0; k < kLogical; ++k) out << "rx_map " << k << " " << r.map[k] << "\n";
    for (int k = 0; k < kLogical; ++k) out << "tx_map " << k << " " << r.tx_map[k] << "\n";
    out << "end\n";
    if (!out) throw UsageError("cannot write " + o.record);
}

// Forwarded-clock edges of a mission word after which clockstop stops the clock, counted from the
// edge whose rclk250 edge raises rx_valid. rclk250 rises at edges 0 and 4, so the first three leave
// rx_valid high as the clock stops and the last two leave it low.
const std::array<int, 5> kStopEdges = {0, 2, 3, 5, 7};

// Local cycles from the stop by which rx_valid must read 0. The clock detector declares the clock
// dead 256 local cycles after the last change of its divided toggle that it saw, which comes up to
// 16 ns before the stop and reaches it through a two-flop synchroniser. The sequencer and the
// registered LINK_UP add a cycle each, and 8 cycles cover all of that.
constexpr int kDeadCycles = 256, kDeadAllowanceCycles = 8;

// Check one run whose forwarded clock stopped in mission
void clock_stop_checks(Checker &check, const Setup &setup, const Result &r, const std::string &label) {
    double bound_ns = (kDeadCycles + kDeadAllowanceCycles) * kLocalPeriod * 1e-3;
    check.expect(r.link_up, label + ": the training never reached LINK_UP");
    check.expect(r.latency_found && r.bits >= setup.mission_words * 256 && r.errors == 0,
                 label + ": expected " + std::to_string(setup.mission_words * 256) +
                     " bits of mission data without error before the stop, saw " + std::to_string(r.errors) +
                     " errors in " + std::to_string(r.bits) + " bits");
    check.expect(r.clock_stopped, label + ": the forwarded clock never stopped");
    check.expect((r.status & kFailed) && (r.status & kClockDead),
                 label + ": expected FAILED and CLOCK_DEAD after the stop, saw " + status_names(r.status));
    check.expect(r.stopped_for_us >= setup.stop_hold_us,
                 label + ": the run went on for " + std::to_string(r.stopped_for_us) + " of the " +
                     std::to_string(int(setup.stop_hold_us)) + " us after the stop");
    check.expect(r.last_valid_after_stop_ns <= bound_ns,
                 label + ": rx_valid still read 1 at " + std::to_string(r.last_valid_after_stop_ns) +
                     " ns after the stop, beyond the clock detector's " + std::to_string(bound_ns) + " ns");
    std::printf("model: %s: rx_valid %d as the clock stopped, last read 1 %s, status %s\n", label.c_str(),
                r.valid_at_stop,
                r.last_valid_after_stop_ns < 0 ? "before the stop" :
                    (std::to_string(int(r.last_valid_after_stop_ns)) + " ns after it").c_str(),
                status_names(r.status).c_str());
}

// Check the map after more flagged lanes than spares: no lane twice, and the unfilled entries at 31
void unfilled_map_checks(Checker &check, const Result &r, uint32_t expected_mask, const std::string &label) {
    std::array<int, kLanes> seen;
    seen.fill(-1);
    int next = 0;
    for (int p = 0; p < kLanes && next < kLogical; ++p) {
        if ((expected_mask >> p) & 1) continue;
        check.expect(r.map[next] == uint32_t(p), label + ": MAP " + std::to_string(next) + " reads " +
                                                     std::to_string(r.map[next]) + ", the walk over the good lanes "
                                                     "gives lane " + std::to_string(p));
        ++next;
    }
    for (int k = next; k < kLogical; ++k)
        check.expect(r.map[k] == 31, label + ": MAP " + std::to_string(k) + ", which no good lane fills, reads " +
                                         std::to_string(r.map[k]) + " instead of 31");
    for (int k = 0; k < kLogical; ++k) {
        if (r.map[k] >= uint32_t(kLanes)) continue;
        int physical = int(r.map[k]);
        check.expect(seen[physical] < 0, label + ": physical lane " + std::to_string(physical) +
                                             " appears in MAP " + std::to_string(seen[physical]) + " and MAP " +
                                             std::to_string(k));
        seen[physical] = k;
    }
}

// One scenario's link set-up, its parameters and the lanes it expects the training to flag
struct Case {
    Setup setup;
    Params params;
    std::vector<int> expect_flagged;
};

// Set up the link, its parameters and the expected flags for one scenario
Case set_up(const Options &o, const Params &near) {
    Setup setup;
    setup.scenario = o.scenario;
    setup.lanes = base_lanes(o.seed);
    const std::string &sc = o.scenario;
    std::mt19937_64 rng(o.seed * 31 + 5);
    Params params = near;
    std::vector<int> expect_flagged;
    if (sc == "repair") {
        setup.lanes[5].stuck = true;
        expect_flagged = {5};
    } else if (sc == "calfail") {
        setup.lanes[9].mismatch_mv = 90;
        expect_flagged = {9};
    } else if (sc == "slicer_gap") {
        double g = near.preamp_gain;
        setup.lanes[3].residue_mv[0] = +2 * g;
        setup.lanes[3].residue_mv[1] = -2 * g;
        setup.lanes[7].mismatch_mv = 0;
        setup.lanes[7].residue_mv[0] = +20 * g;
        setup.lanes[7].residue_mv[1] = -20 * g;
        expect_flagged = {7};
    } else if (sc == "skew") {
        std::uniform_real_distribution<double> jiggle(-5, 5);
        for (int p = 1; p < kLanes; ++p) setup.lanes[p].skew_ps = (p - 1) * near.ui_ps / 17 + jiggle(rng);
    } else if (sc == "slip") {
        std::vector<int> slips(16);
        for (int i = 0; i < 16; ++i) slips[i] = i;
        std::shuffle(slips.begin(), slips.end(), rng);
        for (int p = 1; p <= 16; ++p) setup.lanes[p].extra_bits = slips[p - 1];
        setup.lanes[17].extra_bits = int(rng() % 16);
    } else if (sc == "align") {
        for (int p = 0; p < kLanes; ++p) setup.forced_phase[p] = p % 4;
    } else if (sc == "deadclock") {
        setup.clock_dead = true;
        setup.limit_us = 20;
    } else if (sc == "clockstop") {
        // Stop the forwarded clock in mission, at the first of the five edges that the checks try
        setup.clock_stop_edge = kStopEdges[0];
        setup.mission_words = 500;
        setup.limit_us = 60;
    } else if (sc == "toomanybad") {
        setup.lanes[5].stuck = true;
        setup.lanes[9].mismatch_mv = 90;
        setup.lanes[11].stuck = true;
        expect_flagged = {5, 9, 11};
    } else if (sc == "opposite") {
        params = rails(near, 1.05, 0.95);
        std::printf("model: transmitter rail +5%% (pulse and vmid x 1.05), receiver rail -5%% (ladder x 0.95)\n");
    } else if (sc == "offset") {
        // Lane 0 takes one receiver's measured offsets, and the ladder step and gain measured beside them
        LaneOffsets measured = read_lane_offsets(o.lane_offsets);
        setup.lanes[0].offsets = measured.table;
        params.vref_step_mv = measured.vref_step_mv;
        params.preamp_gain = measured.preamp_gain;
        if (!offset_reachable(measured.table, params.vref_step_mv)) expect_flagged = {0};
        std::printf("model: lane 0 takes the offsets of %s (tap step %.3f mV, gain %.2f), %s\n",
                    o.lane_offsets.c_str(), measured.vref_step_mv, measured.preamp_gain,
                    expect_flagged.empty() ? "a code puts both slicers inside the window" :
                                             "no code puts both slicers inside the window");
    } else if (sc == "drift") {
        setup.lanes[5].stuck = true;
        setup.lanes[9].mismatch_mv = 90;
        expect_flagged = {5, 9};
        setup.walk_us = 400;
        setup.hold_us = 10;
        // Allow 40 us for the training and the latency search before the walk starts
        setup.limit_us = setup.walk_us + setup.hold_us + 40;
        setup.mission_words = 1000;
    } else if (sc == "retrain") {
        setup.retrains = {kStateLinkUp, kStateTrim, kStateDeskew, kStateAlign};
        setup.mission_words = 1000;
        setup.limit_us = 400;
    } else if (sc == "slowest") {
        // Both spares in use, as in retrain_spares
        setup.lanes[5].stuck = true;
        setup.lanes[9].mismatch_mv = 90;
        expect_flagged = {5, 9};

        // Walk lane 3 to code 118 through a window that its slicers, 11 mV apart, share for only 1 mV
        double g = near.preamp_gain;
        setup.lanes[3].residue_mv[0] = +5.5 * g;
        setup.lanes[3].residue_mv[1] = -5.5 * g;
        setup.lanes[3].mismatch_mv = -near.offset_mv(118);

        // Skew lane 13 so that its lowest complete run ends as high in the line as it can
        LaneStimulus &late = setup.lanes[13];
        late.mismatch_mv = 0;
        late.residue_mv[0] = late.residue_mv[1] = 0;
        int biased = std::min(127, settled_trim(near, late) + kSweepReset);
        double best_skew = 0, best_last = -1;
        for (double skew = 0; skew < near.ui_ps; skew += 5) {
            late.skew_ps = skew;
            auto [first, last] = lowest_complete(passing_runs(near, late, biased));
            if (first > 0 && last <= 122 && last > best_last) best_last = last, best_skew = skew;
        }
        late.skew_ps = best_skew;

        // Shift the replica's delay so that the lock's scan ends at its highest code below 121
        double best_shift = 0;
        int best_prime = 0;
        for (double shift = 0; shift < double(kForwardedPeriod); shift += 5) {
            Params moved = near;
            for (auto &v : moved.replica.values) v += shift;
            ReplicaPoints points = replica_scan(moved);
            if (points.r_prime > best_prime && points.r_prime <= 120) best_prime = points.r_prime, best_shift = shift;
        }
        for (auto &v : params.replica.values) v += best_shift;
        std::printf("model: lane 3 trims toward code 118 with slicers 11 mV apart, lane 13 skewed %.0f ps so that "
                    "its lowest complete run ends at code %.1f, replica delayed %.0f ps so that R' lies at code %d\n",
                    best_skew, best_last, best_shift, best_prime);
    } else if (sc == "retrain_edge") {
        // Skew lane 13 so that its eye's lower edge lies at code 0, where the sweep's one read is random
        LaneStimulus &edge = setup.lanes[13];
        edge.mismatch_mv = 0;
        edge.residue_mv[0] = edge.residue_mv[1] = 0;
        int biased = std::min(127, settled_trim(near, edge) + kSweepReset);
        auto slack = [&](double code) {
            double worst = 1e9;
            for (int k = 0; k < 2; ++k)
                worst = std::min(worst, eye_slack_mv(near, lane_phase(near, edge, code, k),
                                                     near.vmid_mv + lane_offset_mv(near, biased, edge, k)));
            return worst;
        };
        double best_skew = 0, best_slack = 1e9;
        for (double skew = 0; skew < near.ui_ps; skew += 0.5) {
            edge.skew_ps = skew;
            double at_zero = slack(0.0);
            if (slack(4.0) > 0 && std::fabs(at_zero) < std::fabs(best_slack)) best_slack = at_zero, best_skew = skew;
        }
        edge.skew_ps = best_skew;
        std::printf("model: lane 13 skewed %.1f ps, its slack at code 0 %+.2f mV at trim %d\n", best_skew,
                    best_slack, biased);
        setup.retrains.assign(5, kStateLinkUp);
        setup.mission_words = 500;
        setup.limit_us = 200;
    } else if (sc == "retrain_spares") {
        // Both spares in use, and one retrain from LINK_UP at a fixed time after the first mission
        setup.lanes[5].stuck = true;
        setup.lanes[9].mismatch_mv = 90;
        expect_flagged = {5, 9};
        setup.retrains = {kStateLinkUp};
        setup.retrain_at_us = 40;
        setup.mission_words = 1000;
        setup.limit_us = 100;
    }
    setup.firmware_host = o.host == "firmware";
    setup.read_tx_map = !o.record.empty();
    if (setup.firmware_host) std::printf("model: the firmware in fw/ drives both register blocks\n");
    if (o.limit_us > 0) setup.limit_us = o.limit_us;
    return {setup, params, expect_flagged};
}

// Print every lane's registers, its eye centre and the map
void print_lanes(const Params &params, const Setup &setup, const Result &r) {
    std::array<int, kLanes> logical;
    logical.fill(-1);
    for (int k = 0; k < kLogical; ++k)
        if (r.map[k] < kLanes) logical[r.map[k]] = k;
    std::printf("\n lane logical trim deskew slip delay trained first  last centre flags\n");
    for (int p = 0; p < kLanes; ++p) {
        uint32_t v = r.lane[p], c = r.codes[p];
        std::printf(" %4d %7s %4u %6u %4u %5u %7u %5u %5u %6.1f %s\n", p,
                    logical[p] < 0 ? "-" : std::to_string(logical[p]).c_str(), v & 0x7F, (v >> 8) & 0x7F,
                    (v >> 16) & 15, (v >> 20) & 3, c & 0x7F, (c >> 8) & 0x7F, (c >> 16) & 0x7F,
                    true_centre(params, setup.lanes[p], sweep_trim(v, r.sweep)), flag_names(v).c_str());
    }
    std::printf("\nmodel: map");
    for (int k = 0; k < kLogical; ++k) std::printf(" %d:%u", k, r.map[k]);
    std::printf("\nmodel: status %s, flagged 0x%05x, train cycles %u, replica R %u R' %u R0 %u R'0 %u\n",
                status_names(r.status).c_str(), r.flagged, r.train_cycles, r.replica & 0x7F, (r.replica >> 8) & 0x7F,
                (r.replica >> 16) & 0x7F, (r.replica >> 24) & 0x7F);
}

// Check what one scenario asserts beyond the link checks, and add its own figures
void scenario_checks(Checker &check, const Options &o, const Params &near, const Case &scenario,
                     const Result &r, const std::vector<int> &in_use, uint32_t expected_mask,
                     int timeouts_flagged, Figures &f) {
    const std::string &sc = o.scenario;
    const Setup &setup = scenario.setup;
    const Params &params = scenario.params;
    const std::vector<int> &expect_flagged = scenario.expect_flagged;
    if (sc == "retrain_spares") {
        check.expect(!r.retrain_late, "retrain_spares: the first mission ended after " +
                                          std::to_string(int(setup.retrain_at_us)) +
                                          " us, so the retrain could not start at its set time");
        retrain_checks(check, params, setup, r, expected_mask, "retrain_spares");
    } else if (sc == "retrain") {
        retrain_checks(check, params, setup, r, expected_mask, "normal");

        // Retrain with one spare in use, then with both
        for (int spares = 1; spares <= 2; ++spares) {
            Setup other = setup;
            other.lanes[5].stuck = true;
            uint32_t mask = 1u << 5;
            if (spares == 2) {
                other.lanes[9].mismatch_mv = 90;
                mask |= 1u << 9;
            }
            std::string label = spares == 1 ? "repair" : "two spares";
            std::printf("\nmodel: retrain on the %s set-up, lanes 0x%05x flagged\n", label.c_str(), mask);
            Link again(params, nullptr, other, o.seed, nullptr);
            Result w = again.run();
            retrain_checks(check, params, other, w, mask, label);
        }
    } else if (sc == "retrain_edge") {
        retrain_checks(check, params, setup, r, expected_mask, "retrain_edge");
    } else if (sc == "repair") {
        std::printf("model: stuck lane 5 was flagged with %s\n", flag_names(r.lane[5]).c_str());
    } else if (sc == "calfail") {
        check.expect(r.lane[9] & kCalFail, "calfail: lane 9 at +90 mV should show CAL_FAIL, shows " + flag_names(r.lane[9]));
        check.expect(timeouts_flagged == 1, "calfail: expected one CAL_FAIL lane, saw " + std::to_string(timeouts_flagged));
    } else if (sc == "slicer_gap") {
        check.expect(!(r.lane[3] & (kCalFail | kCalOpposite)) && (r.lane[3] & kTrained),
                     "slicer_gap: lane 3 should train, shows " + flag_names(r.lane[3]));
        double window = window_mv(params);
        for (int k = 0; k < 2; ++k) {
            double residual = slicer_offset_mv(params, int(r.lane[3] & 0x7F), setup.lanes[3].mismatch_mv,
                                               setup.lanes[3].residue_mv[k]);
            std::printf("model: lane 3 %s slicer residual offset %+.2f mV at trim %u\n", k ? "odd" : "even", residual,
                        r.lane[3] & 0x7F);
            check.expect(std::fabs(residual) < window, "slicer_gap: lane 3 slicer " + std::to_string(k) +
                                                           " left " + std::to_string(residual) + " mV, outside the window");
        }
        check.expect(r.lane[7] & kCalOpposite, "slicer_gap: lane 7 should show CAL_OPPOSITE, shows " + flag_names(r.lane[7]));
        check.expect((r.lane[7] & 0x7F) == 64, "slicer_gap: lane 7 should be flagged at once at code 64, left at " +
                                                   std::to_string(r.lane[7] & 0x7F));
    } else if (sc == "skew") {
        for (int p : in_use) {
            int chosen = int(r.codes[p] & 0x7F);
            // Judge the run at the threshold the training used
            int trim = sweep_trim(r.lane[p], r.sweep);
            auto runs = passing_runs(near, setup.lanes[p], trim);
            double centre = lowest_centre(runs);
            std::printf("model: lane %2d skew %6.1f ps, chosen code %3d, eye centre %6.1f (run %u..%u)\n", p,
                        setup.lanes[p].skew_ps, chosen, centre, (r.codes[p] >> 8) & 0x7F, (r.codes[p] >> 16) & 0x7F);
            bool near_centre = centre >= 0 && std::fabs(chosen - centre) <= 2.0;
            EndOfLine end = end_of_line(near, setup.lanes[p], trim, runs);
            if (end.at_end && end.other_centre >= 0) {
                std::printf("model: lane %2d lies at the end of the line, slack %+.2f mV at code 0 within %.2f mV, so "
                            "the eye at %.1f and the eye at %.1f are both accepted\n",
                            p, end.slack_mv, end.limit_mv, centre, end.other_centre);
                if (std::fabs(chosen - end.other_centre) <= 2.0) near_centre = true;
            } else if (end.at_end) {
                std::printf("model: lane %2d lies at the end of the line, slack %+.2f mV at code 0 within %.2f mV, but "
                            "no other eye is complete, so only the eye at %.1f is accepted\n",
                            p, end.slack_mv, end.limit_mv, centre);
            }
            check.expect(near_centre, "skew: lane " + std::to_string(p) + " chose code " + std::to_string(chosen) +
                                          ", the eye centre is " + std::to_string(centre));
            if (!near_centre) {
                std::printf("model: lane %2d passes at codes", p);
                for (const auto &[first, last] : runs) std::printf(" %.1f..%.1f", first, last);
                std::printf("\n");
            }
            check.expect(!(r.lane[p] & kNoCompleteRun), "skew: lane " + std::to_string(p) + " shows NO_COMPLETE_RUN");
        }
    } else if (sc == "slip") {
        bool plus = true, minus = true;
        int base_plus = -1, base_minus = -1;
        for (int p : in_use) {
            int slip = int((r.lane[p] >> 16) & 15);
            int a = r.chunk_start[p];
            std::printf("model: lane %2d extra delay %2d UI, slip %2d, word delay %u\n", p, setup.lanes[p].extra_bits,
                        slip, (r.lane[p] >> 20) & 3);
            int sp = (a + slip) % 8, sm = ((a - slip) % 8 + 8) % 8;
            if (base_plus < 0) base_plus = sp, base_minus = sm;
            plus = plus && sp == base_plus;
            minus = minus && sm == base_minus;
        }
        check.expect(plus || minus, "slip: the slips found do not follow each lane's bit delay");

        // Run again with a wrong transmitter map, which must not come up
        std::printf("model: second run with a wrong transmitter map\n");
        Setup wrong = setup;
        wrong.wrong_map = true;
        Link again(params, nullptr, wrong, o.seed, nullptr);
        Result w = again.run();
        bool caught = (w.status & kFailed) || std::any_of(w.lane.begin(), w.lane.end(), [](uint32_t v) { return v & kWrongLane; });
        check.expect(!w.link_up, "slip: a wrong transmitter map reached LINK_UP");
        check.expect(caught, "slip: a wrong transmitter map ended without WRONG_LANE or FAILED (" +
                                 status_names(w.status) + ")");
        std::printf("model: wrong map ended with %s\n", status_names(w.status).c_str());
    } else if (sc == "offset") {
        int code = int(r.lane[0] & 0x7F);
        bool flagged = r.lane[0] & (kCalFail | kCalOpposite);
        const auto &left = setup.lanes[0].offsets.at(code);
        std::printf("model: lane 0 ended at code %d with %s, offsets %+.2f and %+.2f mV there\n", code,
                    flag_names(r.lane[0]).c_str(), left[0], left[1]);
        f.add("offset_code", code);
        f.add("offset_flagged", flagged ? 1 : 0);
        f.add("offset_even_mv", left[0]);
        f.add("offset_odd_mv", left[1]);
        if (expect_flagged.empty()) {
            double window = window_mv(params);
            for (int k = 0; k < 2; ++k)
                check.expect(std::fabs(left[k]) < window, std::string("offset: lane 0 left the ") + (k ? "odd" : "even") +
                                                              " slicer at " + std::to_string(left[k]) +
                                                              " mV, outside the window");
        } else {
            check.expect(flagged, "offset: lane 0 beyond the trim range was not flagged");
        }
    } else if (sc == "align") {
        std::vector<int> seen(4, 0);
        for (int phase : r.phases_used) seen[phase] = 1;
        check.expect(seen[0] && seen[1] && seen[2] && seen[3], "align: the dividers did not restart at all four phases");
    }
}

}  // namespace

int run_model(const Options &o) {
    Params near = read_params(o.params);
    std::unique_ptr<Params> far;
    if (o.scenario == "drift") far = std::make_unique<Params>(read_params(o.far_params));
    std::printf("model: scenario %s at %s (%s, %.0f C, vdd %.2f V), seed %llu\n", o.scenario.c_str(),
                near.corner.c_str(), o.params.c_str(), near.temp_c, near.vdd_v, (unsigned long long)o.seed);

    // Set up and run the scenario
    Case scenario = set_up(o, near);
    const Setup &setup = scenario.setup;
    const Params &params = scenario.params;
    const std::vector<int> &expect_flagged = scenario.expect_flagged;
    const std::string &sc = o.scenario;

    std::unique_ptr<std::ofstream> trace;
    if (!o.trace.empty()) {
        trace = std::make_unique<std::ofstream>(o.trace);
        if (!*trace) throw UsageError("cannot write " + o.trace);
        *trace << "# " << sc << " at " << near.corner << " (" << o.params << "), seed " << o.seed << "\n";
    }

    Checker check;
    Link link(params, far.get(), setup, o.seed, trace.get());
    Result r = link.run();
    const Params &final_params = r.final_params;

    print_lanes(params, setup, r);

    // Assertions that hold in every scenario
    check.expect(r.id == kRxId, "RX ID reads 0x" + [&] { char b[16]; std::snprintf(b, 16, "%08x", r.id); return std::string(b); }() +
                                   ", expected 0x50524c52");
    check.expect(r.tx_id == kTxId, "TX ID did not read 0x50524c54");
    check.expect(r.deskew_mismatches == 0, "deskew_en and deskew_code disagreed");
    check.expect(r.replica_mismatches == 0, "replica_en and replica_code disagreed");

    std::vector<int> in_use;
    for (int k = 0; k < kLogical; ++k)
        if (r.map[k] < uint32_t(kLanes)) in_use.push_back(int(r.map[k]));
    uint32_t expected_mask = 0;
    for (int p : expect_flagged) expected_mask |= 1u << p;
    int timeouts_flagged = 0;
    for (int p = 0; p < kLanes; ++p)
        if (r.lane[p] & kCalFail) ++timeouts_flagged;

    auto link_checks = [&](const Result &res, const std::string &label) {
        check.expect(res.link_up, label + ": expected LINK_UP, saw " + status_names(res.status));
        check.expect(!(res.status & kTimeout), label + ": a state timed out (" + status_names(res.status) + ")");
        check.expect(res.flagged == expected_mask, label + ": expected flagged lanes 0x" +
                                                       [&] { char b[16]; std::snprintf(b, 16, "%05x", expected_mask); return std::string(b); }() +
                                                       ", saw 0x" + [&] { char b[16]; std::snprintf(b, 16, "%05x", res.flagged); return std::string(b); }());
        check.expect(res.latency_found, label + ": rx_data never matched tx_data on all 16 lanes at one latency;"
                                                " each lane's own latency in words (-1 none):" + res.latency_report);
        check.expect(res.bits >= long(setup.mission_words) * 256, label + ": expected at least " +
                                                                     std::to_string(setup.mission_words * 256) +
                                                                     " bits compared, saw " + std::to_string(res.bits));
        check.expect(res.errors == 0, label + ": expected zero errors, saw " + std::to_string(res.errors) + " in " +
                                          std::to_string(res.bits) + " bits");
        for (int p : in_use)
            check.expect((res.lane[p] & kTrained) && !(res.lane[p] & (kFrameFail | kWrongLane)),
                         label + ": lane " + std::to_string(p) + " in use is not trained cleanly (" +
                             flag_names(res.lane[p]) + ")");
        for (int p : expect_flagged) {
            bool mapped = std::find(in_use.begin(), in_use.end(), p) != in_use.end();
            check.expect(!mapped, label + ": flagged lane " + std::to_string(p) + " is still in the map");
        }
        residual_checks(check, params, setup, res.lane, res.map, label);
    };

    Figures f;
    if (sc == "deadclock") {
        check.expect(!r.link_up, "deadclock: LINK_UP without a forwarded clock");
        check.expect((r.status & kClockDead) && (r.status & kFailed),
                     "deadclock: expected CLOCK_DEAD and FAILED, saw " + status_names(r.status));
        check.expect(r.failed && r.failed_us < setup.limit_us,
                     "deadclock: FAILED not seen within " + std::to_string(int(setup.limit_us)) + " us");
        f.add("training_us", r.failed_us);
    } else if (sc == "clockstop") {
        // Stop the clock at each of five edges of a word, each in a run of its own
        double latest = -1;
        for (size_t i = 0; i < kStopEdges.size(); ++i) {
            Result run = r;
            if (i > 0) {
                Setup other = setup;
                other.clock_stop_edge = kStopEdges[i];
                std::printf("\nmodel: clockstop with the clock stopped after edge %d of a word\n", kStopEdges[i]);
                Link again(params, nullptr, other, o.seed, nullptr);
                run = again.run();
                check.expect(run.replica_mismatches == 0 && run.deskew_mismatches == 0,
                             "clockstop: the enables and codes disagreed");
                check.expect(!run.stopped_at_limit, "clockstop: a run reached its limit before its checks finished");
            }
            clock_stop_checks(check, setup, run, "clockstop after edge " + std::to_string(kStopEdges[i]));
            latest = std::max(latest, run.last_valid_after_stop_ns);
        }
        f.add("training_us", r.training_us);
        f.add("valid_after_stop_ns", latest);
        check.expect(r.training_us <= 20.0, sc + ": training took " + std::to_string(r.training_us) +
                                               " us, the specification allows 20 us");
    } else if (sc == "toomanybad") {
        check.expect(!r.link_up, "toomanybad: LINK_UP with three lanes flagged and two spares");
        check.expect((r.status & kFailed) && (r.status & kTooManyBad),
                     "toomanybad: expected FAILED and TOO_MANY_BAD, saw " + status_names(r.status));
        check.expect(r.flagged == expected_mask, "toomanybad: expected flagged lanes 0x" + hex(expected_mask, 5) +
                                                     ", saw 0x" + hex(r.flagged, 5));
        check.expect(r.failed && r.failed_us < setup.limit_us,
                     "toomanybad: FAILED not seen within " + std::to_string(int(setup.limit_us)) + " us");
        unfilled_map_checks(check, r, expected_mask, "toomanybad");
        check.expect(r.data_lanes_nonzero == 0, "toomanybad: " + std::to_string(r.data_lanes_nonzero) +
                                                    " logical lanes of rx_data carry data after FAILED, expected zeros");
        f.add("training_us", r.failed_us);
    } else {
        link_checks(r, sc);
        f.add("training_us", r.training_us);
        check.expect(r.training_us <= 20.0, sc + ": training took " + std::to_string(r.training_us) +
                                               " us, the specification allows 20 us");
    }

    check.expect(!r.stopped_at_limit, sc + ": the run reached its limit of " + std::to_string(int(setup.limit_us)) +
                                          " us before its mission, walk or checks finished");
    if (setup.walk_us > 0) {
        double total = setup.walk_us + setup.hold_us;
        char text[160];
        std::snprintf(text, sizeof text, ": the walk and hold ran %.1f of %.0f us (%.0f%%) before the run stopped",
                      r.walked_us, total, 100 * r.walked_us / total);
        check.expect(r.walked_us >= total, sc + text);
    }

    // Host checks
    if (setup.firmware_host) {
        check.expect(r.bus_errors == 0, "the firmware made " + std::to_string(r.bus_errors) +
                                            " accesses that answered with pslverr");
        check.expect(r.firmware_result >= 0, "the firmware never returned from its last task");
    }

    // Scenario checks
    scenario_checks(check, o, near, scenario, r, in_use, expected_mask, timeouts_flagged, f);

    // Statistical eye of every lane in use
    double worst = -1e9;
    int worst_lane = -1;
    for (int p : in_use) {
        LaneEye e = lane_eye(final_params, setup.lanes[p], r.trim[p], r.code[p], false);
        if (e.log10_ber > worst) worst = e.log10_ber, worst_lane = p;
    }
    LaneEye lane0 = lane_eye(final_params, setup.lanes[0], r.trim[0], r.code[0], false);
    PadEye pad = pad_eye(final_params);
    std::printf("model: statistical eye with slicer noise %.1f mV rms at the slicer input, preamp noise %.0f uV rms, "
                "jitter %.1f ps rms; worst lane %d\n",
                kSlicerNoiseMv, final_params.preamp_noise_uv, kJitterPs, worst_lane);
    if (sc == "opposite") {
        LaneEye ladder = lane_eye(final_params, setup.lanes[0], r.trim[0], r.code[0], true);
        std::printf("model: with the ladder Vref (%.1f mV) for vmid (%.1f mV), lane 0 keeps %.1f of %.1f mV and "
                    "log10 BER %.1f\n",
                    final_params.vref_mv, final_params.vmid_mv, ladder.margin_mv, lane0.margin_mv, ladder.log10_ber);
        f.add("margin_mv_ladder", ladder.margin_mv);
        f.add("log10_ber_ladder", ladder.log10_ber);
    }
    if (!o.bathtub.empty()) {
        std::ofstream tub(o.bathtub);
        if (!tub) throw UsageError("cannot write " + o.bathtub);
        tub << "# lane 0 bathtub, " << sc << " at " << near.corner << " (" << o.params << "), seed " << o.seed
            << ", slicer noise " << kSlicerNoiseMv << " mV rms, jitter " << kJitterPs << " ps rms\n";
        tub << "# trained phases even " << lane0.phase[0] << " ps odd " << lane0.phase[1] << " ps after the slot start\n";
        tub << "phase_ps,log10_ber_even,log10_ber_odd\n";
        double centre = lane0.phase[0];
        for (int i = -int(final_params.ui_ps); i <= int(final_params.ui_ps); i += 2) {
            double phase = centre + i;
            double b0 = eye_point(final_params, phase, lane0.threshold[0], noise_sigma_mv(final_params), kJitterPs).log10_ber;
            double b1 = eye_point(final_params, phase, lane0.threshold[1], noise_sigma_mv(final_params), kJitterPs).log10_ber;
            tub << phase << "," << b0 << "," << b1 << "\n";
        }
    }

    f.add("log10_ber", worst);
    f.add("eye_height_mv", pad.height_mv);
    f.add("eye_width_ui", pad.width_ui);
    f.add("margin_ps", lane0.margin_ps);
    f.add("margin_mv", lane0.margin_mv);
    f.add("lane0_trim", r.trim[0]);
    f.add("lane0_deskew", r.code[0]);
    f.add("lane0_deskew_trained", r.codes[0] & 0x7F);
    f.add("errors", double(r.errors));
    f.add("bits", double(r.bits));
    f.add("timeouts_flagged", timeouts_flagged);

    // Cycles of the first training, and the slowest retrain
    f.add("train_cycles", r.trainings.size() > 1 ? r.trainings[0].train_cycles : r.train_cycles);
    double retrain_us = 0, retrain_cycles = 0;
    for (size_t i = 1; i < r.trainings.size(); ++i)
        if (r.trainings[i].training_us > retrain_us)
            retrain_us = r.trainings[i].training_us, retrain_cycles = r.trainings[i].train_cycles;
    if (r.trainings.size() > 1) {
        f.add("retrain_us", retrain_us);
        f.add("retrain_cycles", retrain_cycles);
    }
    f.add("failures", check.failures);

    std::printf("\n");
    for (auto &[name, value] : f.list) {
        if (name == "log10_ber")
            std::printf("%s = %.2f   (slicer noise %.1f mV rms at the slicer input, jitter %.1f ps rms)\n",
                        name.c_str(), value, kSlicerNoiseMv, kJitterPs);
        else std::printf("%s = %g\n", name.c_str(), value);
    }
    if (!o.report.empty()) {
        std::ofstream report(o.report);
        if (!report) throw UsageError("cannot write " + o.report);
        report << "# " << sc << " at " << near.corner << " (" << o.params << "), seed " << o.seed << "\n";
        for (auto &[name, value] : f.list) report << name << " " << value << "\n";
    }
    if (!o.record.empty()) write_record(o, near, r, check.failures);
    std::printf("model: %s %s with %d failures\n", sc.c_str(), check.failures ? "finished" : "passed",
                check.failures);
    return check.failures ? 1 : 0;
}

}  // namespace purlin
