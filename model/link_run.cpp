// Link run and its hosts

#include "link_run.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ostream>
#include <sstream>

#include "../fw/purlin_host.h"
#include "Vpurlin_rx.h"
#include "Vpurlin_tx.h"
#include "verilated.h"

namespace purlin {

// Lane flag, status and state names
std::string flag_names(uint32_t lane) {
    std::string s;
    auto add = [&](uint32_t bit, const char *name) {
        if (lane & bit) s += (s.empty() ? "" : ",") + std::string(name);
    };
    add(kCalFail, "CAL_FAIL");
    add(kCalOpposite, "CAL_OPPOSITE");
    add(kNoRun, "NO_RUN");
    add(kNoCompleteRun, "NO_COMPLETE_RUN");
    add(kFrameFail, "FRAME_FAIL");
    add(kWrongLane, "WRONG_LANE");
    add(kTrained, "TRAINED");
    return s.empty() ? "-" : s;
}

std::string status_names(uint32_t status) {
    std::ostringstream s;
    s << "state " << (status & 15);
    auto add = [&](uint32_t bit, const char *name) {
        if (status & bit) s << " " << name;
    };
    add(1u << 4, "BUSY");
    add(kLinkUp, "LINK_UP");
    add(kFailed, "FAILED");
    add(kClockDead, "CLOCK_DEAD");
    add(kWantFramed, "WANT_FRAMED");
    add(kWantMap, "WANT_MAP");
    add(kTooManyBad, "TOO_MANY_BAD");
    add(kNoLock, "NO_LOCK");
    if (status & kTimeout) s << " TIMEOUT(state " << ((status >> 12) & 15) << ")";
    return s.str();
}

// Input-referred offset of one slicer of a lane at a trim code
double lane_offset_mv(const Params &p, int trim, const LaneStimulus &s, int slicer) {
    if (!s.offsets.empty()) return s.offsets.at(std::clamp(trim, 0, 127))[slicer];
    return slicer_offset_mv(p, trim, s.mismatch_mv, s.residue_mv[slicer]);
}

std::string state_name(int state) {
    static const char *names[] = {"IDLE", "CLOCK", "TRIM", "DESKEW", "WAIT_FRAMED", "ALIGN",
                                  "REPAIR", "RECHECK", "LINK_UP", "FAILED"};
    return state >= 0 && state < 10 ? names[state] : "state " + std::to_string(state);
}

Link::Link(const Params &near, const Params *far, const Setup &setup, uint64_t seed, std::ostream *trace)
    : near_(near), far_(far), params_(near), setup_(setup), trace_(trace), rng_(seed * 7919 + 17) {
    context_ = std::make_unique<VerilatedContext>();
    tx_ = std::make_unique<Vpurlin_tx>(context_.get(), "tx");
    rx_ = std::make_unique<Vpurlin_rx>(context_.get(), "rx");
    for (int p = 0; p < kLanes; ++p) {
        lanes_[p].rng.seed(seed * 1000003 + p * 7 + 1);
        lanes_[p].stream.first_slot_ps = kTxStart + 3500;
    }
    std::uniform_int_distribution<int> four(0, 3);
    rclk_phase_ = four(rng_);
    std::uniform_real_distribution<double> local(0, kLocalPeriod);
    local_start_ = 500 + local(rng_);
    for (int p = 0; p < kLanes; ++p) lanes_[p].deser.restart(next_phase(p));
}

// Destroy the Verilated models here, where their types are complete
Link::~Link() = default;

void Link::eval_tx() {
    tx_->eval();
    tx_clocks_ = (tx_->clk250 ? 1 : 0) | (tx_->clk125 ? 2 : 0);
    tx_dirty_ = false;
}

void Link::eval_rx() {
    rx_->eval();
    rx_dirty_ = false;
    rx_lclk_seen_ = rx_->lclk;
    rx_local_seen_ = rx_->clk125;
    rx_rclk_seen_ = rx_->rclk250;

    // Read the receiver's controls of the analogue front end
    cal_ = rx_->cal;
    swap_ = rx_->swap;
    refsel_ = rx_->refsel;

    // Take the replica code the lines see from their enables, and hold it against the binary code
    bool replica_thermometer = true;
    int replica_ones = thermometer_code(rx_->replica_en, 0, &replica_thermometer);
    replica_code_ = replica_ones;
    if ((int(rx_->replica_code) != replica_ones || !replica_thermometer) && result_.replica_mismatches++ < 3)
        std::printf("model: FAIL replica_en holds %d ones%s but replica_code is %d at %.3f us\n", replica_ones,
                    replica_thermometer ? "" : " not as a thermometer", int(rx_->replica_code), now_ * 1e-6);
    lane_rst_ = rx_->lane_rst;
    for (int p = 0; p < kLanes; ++p) {
        trim_[p] = int(field(rx_->trim, 7 * p, 7));

        // Take the code the loads see, the thermometer, and hold it against the binary code
        bool thermometer = true;
        int ones = thermometer_code(rx_->deskew_en, 127 * p, &thermometer);
        code_[p] = ones;
        int binary = int(field(rx_->deskew_code, 7 * p, 7));
        if ((binary != ones || !thermometer) && result_.deskew_mismatches++ < 3)
            std::printf("model: FAIL lane %d deskew_en holds %d ones%s but deskew_code is %d at %.3f us\n", p, ones,
                        thermometer ? "" : " not as a thermometer", binary, now_ * 1e-6);
    }
}

double Link::decide(int p, int slicer) {
    // Sample the receiver input at the slicer's instant, with jitter and noise
    Lane &lane = lanes_[p];
    const LaneStimulus &s = setup_.lanes[p];
    double input;
    if (cal_) {
        input = (swap_ ? -2.0 : 2.0) * params_.vref_step_mv;
    } else {
        double t = double(now_) - params_.front_end_ps + gauss(lane.rng, kJitterPs);
        double pad = s.stuck ? params_.pulse_low_mv : pad_mv(params_, lane.stream, t, s.skew_ps + s.extra_bits * params_.ui_ps);
        input = pad - (refsel_ ? params_.vref_mv : params_.vmid_mv);
    }
    double offset = lane_offset_mv(params_, trim_[p], s, slicer);
    return input - offset + gauss(lane.rng, noise_sigma_mv(params_));
}

void Link::on_tx_rise(int64_t k) {
    settle();

    // Capture ser_d, then launch each chunk bit in its slot
    for (int p = 0; p < kLanes; ++p) {
        uint32_t chunk = field(tx_->ser_d, 8 * p, 8);
        auto &bits = lanes_[p].stream.bits;
        if (int64_t(bits.size()) != 8 * k) bits.resize(8 * k, 0);
        for (int b = 0; b < 8; ++b) bits.push_back(uint8_t((chunk >> serialiser_input(b)) & 1));
    }
    bool word_edge = (k % 2) == 0;
    if (word_edge) apb_edge(false, true);
    tx_->clk250 = 1;
    tx_->clk125 = word_edge ? 1 : 0;
    eval_tx();
    at(now_ + kTxPeriod / 2, TxFall);
    at(now_ + kTxPeriod, TxRise, 0, k + 1);
    if (!word_edge) return;

    // Drive the next words and the bus just after the edge
    std::array<uint16_t, kLogical> words;
    for (auto &w : words) w = uint16_t(data_rng_());
    tx_words_.push_back(words);
    for (int l = 0; l < kLogical; ++l) set_field(tx_->tx_data, 16 * l, 16, words[l]);
    apb_edge(false, false);
    tx_dirty_ = true;
}

void Link::on_local_rise() {
    settle();
    if (rx_local_seen_) {
        rx_->clk125 = 0;
        eval_rx();
    }
    // Present the replica flops as last sampled
    rx_->replica_rise = replica_rise_;
    rx_->replica_fall = replica_fall_;
    eval_rx();
    in_local_rise_ = true;
    apb_edge(true, true);
    rx_->clk125 = 1;
    eval_rx();

    // Watch rx_valid once the forwarded clock has stopped and its last rclk250 edge has passed
    if (stop_time_ >= 0 && now_ >= stop_time_ + 20000) {
        if (result_.valid_at_stop < 0) result_.valid_at_stop = rx_->rx_valid;
        if (rx_->rx_valid) result_.last_valid_after_stop_ns = (now_ - stop_time_) * 1e-3;
        result_.stopped_for_us = (now_ - stop_time_) * 1e-6;
    }
    apb_edge(true, false);
    if (ops_.empty()) host_step();
    in_local_rise_ = false;
    rx_dirty_ = true;
    ++local_count_;
    at(int64_t(std::llround(local_start_ + kLocalPeriod * local_count_ - kLocalPeriod / 2)), LocalFall);
    at(int64_t(std::llround(local_start_ + kLocalPeriod * local_count_)), LocalRise);
}

void Link::on_fclk(int64_t m) {
    // Schedule each lane's slicer clocks through its deskew line at its present code
    for (int p = 0; p < kLanes; ++p) {
        at(now_ + std::llround(params_.deskew_sclk.at(code_[p])), Sclk, p, m);
        at(now_ + std::llround(params_.deskew_sclk_b.at(code_[p])), SclkB, p, m);
    }
    if ((m & 3) == rclk_phase_) {
        int64_t t = now_ + std::llround(params_.div4_ps);
        at(t, Rclk, 0, m);
        at(t + 2 * kForwardedPeriod, RclkFall);
    }

    // Sample the replica's delayed clock on this rising edge and the next falling one
    double delay = params_.replica.at(replica_code_);
    double high = params_.clock_duty * kForwardedPeriod;
    auto sampled = [&](double offset) {
        double phase = std::fmod(offset - delay + gauss(replica_rng_, kJitterPs), double(kForwardedPeriod));
        if (phase < 0) phase += kForwardedPeriod;
        return phase < high;
    };
    replica_rise_ = sampled(0.0);
    replica_fall_ = sampled(high);

    // Stop the forwarded clock after this edge, or schedule the next one
    if (m == stop_after_) {
        stop_time_ = now_ + kForwardedPeriod;
        result_.clock_stopped = true;
        result_.stop_us = (stop_time_ - kResetRelease) * 1e-6;
        end_time_ = stop_time_ + int64_t(setup_.stop_hold_us * 1e6);
        std::printf("model: the forwarded clock stops after edge %d of a word at %.3f us\n", setup_.clock_stop_edge,
                    result_.stop_us);
        return;
    }
    int64_t next = kTxStart + kForwardedPeriod * (m + 1) + std::llround(params_.clock_pad_ps + params_.clock_rx_ps);
    at(std::max(next, now_ + 1), Fclk, 0, m + 1);
}

void Link::on_sclk(int p, int64_t m, bool odd) {
    Lane &lane = lanes_[p];
    uint8_t bit = decide(p, odd ? 1 : 0) > 0 ? 1 : 0;
    if (odd) {
        lane.deser.odd_decision(m, bit);
        return;
    }
    lane.deser.even_decision(m, bit);

    // Hold the divider while the logic resets it, and restart it at a random phase
    if ((lane_rst_ >> p) & 1) {
        lane.deser.hold_reset();
        lane.in_reset = true;
    } else if (lane.in_reset) {
        lane.in_reset = false;
        lane.deser.restart(next_phase(p));
    }
    if (lane.deser.sclk_rise(m)) {
        int64_t t = now_ + std::llround(params_.div4_ps);
        at(t, Lclk, p, m);
        at(t + 2 * kForwardedPeriod, LclkFall, p, m);

        // Note which stream bit the even q0 of this load decided
        const LaneStimulus &s = setup_.lanes[p];
        double instant = double(now_) - 3 * kForwardedPeriod - params_.front_end_ps - lane.stream.first_slot_ps -
                         s.skew_ps - s.extra_bits * params_.ui_ps;
        lane.last_even_index = decided_index(params_, instant);
    }
}

void Link::on_lclk(int p, int64_t m) {
    settle();
    if ((rx_lclk_seen_ >> p) & 1) {
        rx_->lclk &= ~(1u << p);
        eval_rx();
    }
    // Let the logic sample the old words, then load the new ones
    rx_->lclk |= 1u << p;
    eval_rx();
    Lane &lane = lanes_[p];
    set_field(rx_->deser_even, 4 * p, 4, lane.deser.even_word(m));
    set_field(rx_->deser_odd, 4 * p, 4, lane.deser.odd_word(m));
    rx_dirty_ = true;
}

void Link::on_rclk(int64_t m) {
    settle();
    if (rx_rclk_seen_) {
        rx_->rclk250 = 0;
        eval_rx();
    }
    rx_->rclk250 = 1;
    eval_rx();
    if (!rx_->rx_valid || !mission_) return;

    // Record the word and compare it once the common latency is known
    std::array<uint16_t, kLogical> word;
    for (int l = 0; l < kLogical; ++l) word[l] = uint16_t(field(rx_->rx_data, 16 * l, 16));
    rx_words_.push_back(word);
    long r = long(rx_words_.size()) - 1;
    if (!locked_) {
        if (r < mission_rx_start_ + 8) return;
        long from = std::max(0L, long(tx_words_.size()) - 400);
        for (long i = from; i < long(tx_words_.size()); ++i) {
            if (tx_words_[i] != word) continue;
            latency_ = i - r;
            locked_ = true;
            result_.latency_found = true;
            training_.latency_found = true;
            result_.latency = int(tx_words_.size() - i);
            std::printf("model: common latency found, rx word %ld is tx word %ld (%d words behind) at %.3f us\n", r,
                        i, result_.latency, now_ * 1e-6);
            if (far_ && setup_.walk_us > 0 && !walking_) {
                walking_ = true;
                walk_start_ = now_;
                at(now_ + int64_t(kDriftStep), Drift);
                std::printf("model: walking every parameter to %s over %.0f us\n", far_->source.c_str(),
                            setup_.walk_us);
            }
            break;
        }
        if (!locked_ && r > mission_rx_start_ + 400) {
            // Report each lane's own latency, which shows a lane aligned to another word
            std::ostringstream s;
            for (int l = 0; l < kLogical; ++l) {
                long found = -1;
                for (long i = from; i < long(tx_words_.size()) && found < 0; ++i) {
                    bool all = true;
                    for (long j = 0; j < 4 && all; ++j) {
                        long rr = r - 3 + j, ii = i - 3 + j;
                        all = ii >= 0 && ii < long(tx_words_.size()) && tx_words_[ii][l] == rx_words_[rr][l];
                    }
                    if (all) found = long(tx_words_.size()) - i;
                }
                s << " " << l << ":" << found;
            }
            result_.latency_report = s.str();
            end_training();
        }
        return;
    }
    long i = r + latency_;
    if (i < 0 || i >= long(tx_words_.size())) return;
    long errors = 0;
    for (int l = 0; l < kLogical; ++l) errors += __builtin_popcount(uint32_t(word[l] ^ tx_words_[i][l]));
    result_.errors += errors;
    result_.bits += 16 * kLogical;
    ++result_.words;
    training_.errors += errors;
    training_.bits += 16 * kLogical;
    ++training_.words;
    bool walked = !walking_ || now_ - walk_start_ >= int64_t((setup_.walk_us + setup_.hold_us) * 1e6);
    if (training_.words < setup_.mission_words || !walked || end_time_ >= 0) return;
    if (setup_.clock_stop_edge < 0) {
        end_training();
    } else if (stop_after_ < 0) {
        // Stop the clock in the next word, whose edge 0 is eight forwarded-clock edges on
        stop_after_ = m + 8 + setup_.clock_stop_edge;
    }
}

void Link::apb_edge(bool rx, bool before) {
    if (ops_.empty() || ops_.front().rx != rx) {
        if (!before) {
            if (rx) rx_->psel = rx_->penable = 0;
            else tx_->psel = tx_->penable = 0;
        }
        return;
    }
    ApbOp &op = ops_.front();
    if (before) {
        // Complete the access phase at this edge
        if (apb_phase_ == 2) {
            uint32_t data = rx ? rx_->prdata : tx_->prdata;
            bool error = rx ? rx_->pslverr : tx_->pslverr;
            auto done = op.done;
            ops_.pop_front();
            apb_phase_ = 0;
            if (done) done(data, error);
        }
        return;
    }
    if (ops_.empty() || ops_.front().rx != rx) {
        if (rx) rx_->psel = rx_->penable = 0;
        else tx_->psel = tx_->penable = 0;
        return;
    }
    ApbOp &next = ops_.front();
    auto drive = [&](auto &die) {
        if (apb_phase_ == 0) {
            die.psel = 1;
            die.penable = 0;
            die.pwrite = next.write;
            die.paddr = next.addr;
            die.pwdata = next.data;
            apb_phase_ = 1;
        } else if (apb_phase_ == 1) {
            die.penable = 1;
            apb_phase_ = 2;
        }
    };
    if (rx) drive(*rx_);
    else drive(*tx_);
    (void)op;
}

namespace {

// Time the host waits in a state, after it first sees it, before it restarts the training there
int64_t restart_delay_ps(int state) {
    switch (state) {
    case kStateTrim: return 800000;
    case kStateDeskew: return 2000000;
    default: return 200000;
    }
}

}  // namespace

void Link::update_ctrl(uint32_t set, uint32_t clear, std::function<void()> done) {
    // Read CTRL and write it back changed, as a firmware does
    ops_.push_back({true, false, kCtrl, 0, [this, set, clear, done](uint32_t value, bool) {
                        uint32_t written = ((value & 0x1F) | set) & ~clear;
                        ops_.push_front({true, true, kCtrl, written, [done](uint32_t, bool) {
                                             if (done) done();
                                         }});
                    }});
}

void Link::retrain_steps(std::function<void()> done) {
    // Follow the host's retrain steps: training pattern, identity map, then START
    update_ctrl(0, kStart);
    ops_.push_back({false, true, 0x004, 1, nullptr});
    for (int k = 0; k < kLogical; ++k) ops_.push_back({false, true, 0x100 + 4 * uint32_t(k), uint32_t(k), nullptr});
    update_ctrl(kStart, 0, [this, done] {
        start_time_ = now_;
        restart_seen_ = -1;
        last_state_ = -1;
        framed_done_ = map_done_ = false;
        training_.ctrl_read = false;
        if (done) done();
    });
}

void Link::end_training() {
    result_.trainings.push_back(training_);
    bool more = next_retrain_ < setup_.retrains.size() && training_.link_up && training_.latency_found;
    if (!more) {
        end_time_ = now_;
        return;
    }
    if (setup_.retrain_at_us > 0) {
        // Wait for the set time, so the retrain starts at the same instant whatever the host
        if (now_ >= kResetRelease + int64_t(setup_.retrain_at_us * 1e6)) result_.retrain_late = true;
        mission_ = false;
        locked_ = false;
        host_ = Pausing;
        return;
    }
    begin_retrain();
}

void Link::begin_retrain() {
    int restart = setup_.retrains[next_retrain_++];
    training_ = Training{};
    training_.restart_in = restart == kStateLinkUp ? -1 : restart;
    mission_ = false;
    locked_ = false;
    result_.link_up = false;
    host_ = Restarting;
    std::printf("\nmodel: retrain %zu of %zu from LINK_UP%s at %.3f us\n", next_retrain_, setup_.retrains.size(),
                restart == kStateLinkUp ? "" : (", restarted once more in " + state_name(restart)).c_str(),
                now_ * 1e-6);
    if (setup_.firmware_host) {
        host_ = Polling;
        start_firmware(purlin_retrain);
        return;
    }
    retrain_steps([this] { host_ = Polling; });
}

void Link::host_step() {
    if (setup_.firmware_host) {
        firmware_step();
        return;
    }
    if (host_ == Pausing) {
        if (now_ >= kResetRelease + int64_t(setup_.retrain_at_us * 1e6)) begin_retrain();
        return;
    }
    auto tx_write = [&](uint32_t addr, uint32_t data) { ops_.push_back({false, true, addr, data, nullptr}); };
    auto rx_read = [&](uint32_t addr, std::function<void(uint32_t, bool)> done) {
        ops_.push_back({true, false, addr, 0, done});
    };
    switch (host_) {
    case Waiting:
        if (now_ < kResetRelease + 40000) return;
        std::printf("model: host sets the transmitters to PRBS7 and starts training\n");
        tx_write(0x004, 1);
        update_ctrl(kStart, 0, [this] { start_time_ = now_; });
        host_ = Polling;
        return;
    case Polling: {
        // Poll the status, and one traced lane's register in turn
        static const int traced[] = {0, 3, 5, 7, 9};
        int lane = traced[trace_lane_index_++ % 5];
        rx_read(kLaneBase + 4 * lane, [this, lane](uint32_t v, bool) { trace_flags_[lane] = v; });
        rx_read(kStatus, [this](uint32_t status, bool) {
            if (host_ != Polling) return;
            result_.status = status;
            int state = int(status & 15);
            if (state != last_state_)
                std::printf("model: state %s at %.3f us after START\n", state_name(state).c_str(),
                            (now_ - start_time_) * 1e-6);
            last_state_ = state;

            // Read CTRL once the sequencer has left IDLE, which must have cleared the host's replies
            if (state != 0 && !training_.ctrl_read) {
                training_.ctrl_read = true;
                ops_.push_back({true, false, kCtrl, 0, [this](uint32_t v, bool) { training_.ctrl_started = v; }});
            }

            // Restart once in the chosen state, a little after first seeing it there
            if (training_.restart_in >= 0 && training_.restarted_from < 0 && !(status & (kLinkUp | kFailed))) {
                if (restart_seen_ < 0 && state == training_.restart_in) restart_seen_ = now_;
                if (restart_seen_ >= 0 &&
                    (state != training_.restart_in || now_ - restart_seen_ >= restart_delay_ps(training_.restart_in))) {
                    training_.restarted_from = state;
                    std::printf("model: host restarts the training in %s at %.3f us after START\n",
                                state_name(state).c_str(), (now_ - start_time_) * 1e-6);
                    host_ = Restarting;
                    retrain_steps([this] { host_ = Polling; });
                    return;
                }
            }
            if (status & kLinkUp) {
                result_.link_up = true;
                training_.link_up = true;
                training_.status = status;
                training_.saw_want_framed = framed_done_;
                training_.saw_want_map = map_done_;
                training_.training_us = (now_ - start_time_) * 1e-6;
                if (result_.trainings.empty()) {
                    result_.training_us = (now_ - kResetRelease) * 1e-6;
                    std::printf("model: LINK_UP at %.3f us after reset release, host sets mission data\n",
                                result_.training_us);
                } else {
                    std::printf("model: LINK_UP at %.3f us after START, host sets mission data\n",
                                training_.training_us);
                }

                // Keep this training's registers, then send mission data
                read_training_registers();
                ops_.push_back({false, true, 0x004, 0, [this](uint32_t, bool) {
                                    mission_ = true;
                                    mission_rx_start_ = long(rx_words_.size());
                                }});
                for (int p = 0; p < kLanes; ++p) result_.code[p] = code_[p];
                host_ = Mission;
                return;
            }
            if (status & kFailed) {
                result_.failed = true;
                result_.failed_us = (now_ - kResetRelease) * 1e-6;
                training_.failed = true;
                training_.status = status;
                training_.training_us = (now_ - start_time_) * 1e-6;
                result_.trainings.push_back(training_);
                std::printf("model: training FAILED at %.3f us (%s)\n", result_.failed_us,
                            status_names(status).c_str());
                host_ = Mission;
                end_time_ = now_ + 2000000;
                return;
            }
            if ((status & kWantFramed) && !framed_done_) {
                framed_done_ = true;
                std::printf("model: WANT_FRAMED at %.3f us, host sets the framed pattern\n",
                            (now_ - kResetRelease) * 1e-6);
                ops_.push_back({false, true, 0x004, 2, nullptr});
                update_ctrl(kFramedReady, 0);
            }
            if ((status & kWantMap) && !map_done_) {
                map_done_ = true;
                std::printf("model: WANT_MAP at %.3f us, host copies the map to the transmitter\n",
                            (now_ - kResetRelease) * 1e-6);
                for (int k = 0; k < kLogical; ++k)
                    ops_.push_back({true, false, kMapBase + 4 * uint32_t(k), 0,
                                    [this, k](uint32_t v, bool) { rx_map_[k] = v & 31; }});
                ops_.push_back({true, false, kId, 0, [this](uint32_t, bool) {
                                    // Write the map read back, or a wrong one on purpose
                                    auto map = rx_map_;
                                    if (setup_.wrong_map) {
                                        std::swap(map[2], map[3]);
                                        std::printf("model: host writes a wrong map, logical lanes 2 and 3 swapped\n");
                                    }
                                    for (int k = 0; k < kLogical; ++k)
                                        ops_.push_back({false, true, 0x100 + 4 * uint32_t(k), map[k], nullptr});
                                    update_ctrl(kMapWritten, 0);
                                }});
            }
        });
        return;
    }
    default:
        return;
    }
}

// Firmware host, which runs the linked firmware of fw/ through the same APB ops

void Link::firmware_step() {
    switch (host_) {
    case Waiting:
        if (now_ < kResetRelease + 40000) return;
        std::printf("model: the firmware starts power-up training\n");
        host_ = Polling;
        start_firmware(purlin_power_up);
        return;
    case Pausing:
        if (now_ >= kResetRelease + int64_t(setup_.retrain_at_us * 1e6)) begin_retrain();
        return;
    case Polling: {
        if (!firmware_ || firmware_->finished()) return;
        bool woken = (wake_rise_ >= 0 && local_count_ >= wake_rise_) || (wake_ps_ >= 0 && now_ >= wake_ps_);
        if (!woken) return;
        wake_rise_ = wake_ps_ = -1;
        firmware_->resume();
        serve_firmware();
        return;
    }
    default:
        return;
    }
}

void Link::start_firmware(int (*entry)(void)) {
    firmware_ = std::make_unique<FirmwareTask>(entry);
    result_.firmware_result = -1;
    wake_rise_ = wake_ps_ = -1;
    firmware_->start();
    serve_firmware();
}

void Link::serve_firmware() {
    for (;;) {
        FirmwareTask::Pending p = firmware_->pending();
        switch (p.request) {
        case FirmwareTask::Request::Read:
        case FirmwareTask::Request::Write:
            ops_.push_back({p.die == PURLIN_RX, p.request == FirmwareTask::Request::Write, p.address, p.value,
                            [this, p](uint32_t data, bool error) { firmware_access_done(p, data, error); }});
            return;
        case FirmwareTask::Request::WaitCycles:
            if (p.amount == 0) break;
            // Count from the next rising edge, or from this one while the local clock rises now
            wake_rise_ = local_count_ + int64_t(p.amount) - (in_local_rise_ ? 0 : 1);
            return;
        case FirmwareTask::Request::WaitNs:
            if (p.amount == 0) break;
            wake_ps_ = now_ + int64_t(p.amount) * 1000;
            return;
        case FirmwareTask::Request::Finished:
            firmware_finished();
            return;
        case FirmwareTask::Request::None:
            return;
        }
        firmware_->resume();
    }
}

void Link::firmware_access_done(const FirmwareTask::Pending &p, uint32_t data, bool error) {
    // Leave the firmware where it stopped once the run reads its registers back
    if (host_ != Polling) return;
    bool rx = p.die == PURLIN_RX, write = p.request == FirmwareTask::Request::Write;
    if (error && result_.bus_errors++ < 3)
        std::printf("model: FAIL the firmware's %s of %s 0x%03x answered with pslverr at %.3f us\n",
                    write ? "write" : "read", rx ? "RX" : "TX", p.address, now_ * 1e-6);

    // Note a new training when START rises
    if (rx && write && p.address == kCtrl) {
        if ((p.value & kStart) && !(ctrl_written_ & kStart)) {
            start_time_ = now_;
            last_state_ = -1;
            training_.ctrl_read = false;
        }
        ctrl_written_ = p.value;
    }

    // Keep CTRL as first read after the sequencer left IDLE, which must have cleared the replies
    if (rx && !write && p.address == kCtrl && last_state_ > 0 && !training_.ctrl_read) {
        training_.ctrl_read = true;
        training_.ctrl_started = data;
    }

    // Follow the training through the firmware's reads of STATUS
    if (rx && !write && p.address == kStatus) {
        uint32_t status = data;
        int state = int(status & 15);
        result_.status = status;
        if (state != last_state_)
            std::printf("model: state %s at %.3f us after START\n", state_name(state).c_str(), (now_ - start_time_) * 1e-6);
        last_state_ = state;
        if ((status & kWantFramed) && !training_.saw_want_framed) {
            training_.saw_want_framed = true;
            std::printf("model: the firmware sees WANT_FRAMED at %.3f us\n", (now_ - kResetRelease) * 1e-6);
        }
        if ((status & kWantMap) && !training_.saw_want_map) {
            training_.saw_want_map = true;
            std::printf("model: the firmware sees WANT_MAP at %.3f us\n", (now_ - kResetRelease) * 1e-6);
        }
        if ((status & kLinkUp) && !training_.link_up) {
            result_.link_up = true;
            training_.link_up = true;
            training_.status = status;
            training_.training_us = (now_ - start_time_) * 1e-6;
            if (result_.trainings.empty()) {
                result_.training_us = (now_ - kResetRelease) * 1e-6;
                std::printf("model: LINK_UP at %.3f us after reset release\n", result_.training_us);
            } else {
                std::printf("model: LINK_UP at %.3f us after START\n", training_.training_us);
            }
        }
        if ((status & kFailed) && !training_.failed) {
            result_.failed = true;
            result_.failed_us = (now_ - kResetRelease) * 1e-6;
            training_.failed = true;
            training_.status = status;
            training_.training_us = (now_ - start_time_) * 1e-6;
            std::printf("model: training FAILED at %.3f us (%s)\n", result_.failed_us, status_names(status).c_str());
        }
    }

    // Send mission data once the firmware sets the transmitter to it after LINK_UP
    if (!rx && write && p.address == 0x004 && (p.value & 3) == 0 && training_.link_up && !mission_) {
        std::printf("model: the firmware sets mission data at %.3f us\n", (now_ - kResetRelease) * 1e-6);
        mission_ = true;
        mission_rx_start_ = long(rx_words_.size());
    }

    firmware_->resume(data);
    serve_firmware();
}

void Link::firmware_finished() {
    result_.firmware_result = firmware_->result();
    std::printf("model: the firmware returned %d at %.3f us\n", result_.firmware_result, (now_ - kResetRelease) * 1e-6);
    host_ = Mission;
    if (!training_.link_up) {
        // Give up on a training that failed or that the firmware abandoned
        result_.trainings.push_back(training_);
        end_time_ = now_ + 2000000;
        return;
    }

    // Keep this training's registers, read by the model itself
    read_training_registers();
}

void Link::read_training_registers() {
    auto read = [this](uint32_t addr, uint32_t *into) {
        ops_.push_back({true, false, addr, 0, [into](uint32_t v, bool) { *into = v; }});
    };
    read(kFlagged, &training_.flagged);
    read(kTrainCycles, &training_.train_cycles);
    for (int p = 0; p < kLanes; ++p) {
        read(kLaneBase + 4 * p, &training_.lane[p]);
        read(codes_address(p), &training_.codes[p]);
    }
    for (int k = 0; k < kLogical; ++k) read(kMapBase + 4 * k, &training_.map[k]);
}

void Link::finish_readback() {
    auto read = [&](uint32_t addr, uint32_t *into) {
        ops_.push_back({true, false, addr, 0, [into](uint32_t v, bool) { *into = v; }});
    };
    auto read_tx = [&](uint32_t addr, uint32_t *into) {
        ops_.push_back({false, false, addr, 0, [into](uint32_t v, bool) { *into = v; }});
    };
    result_.data_lanes_nonzero = 0;
    for (int k = 0; k < kLogical; ++k)
        if (field(rx_->rx_data, 16 * k, 16) != 0) ++result_.data_lanes_nonzero;
    read(kId, &result_.id);
    read(kStatus, &result_.status);
    read(kTrainCycles, &result_.train_cycles);
    read(kFlagged, &result_.flagged);
    read(kReplica, &result_.replica);
    read(kSweep, &result_.sweep);
    for (int p = 0; p < kLanes; ++p) {
        read(kLaneBase + 4 * p, &result_.lane[p]);
        read(codes_address(p), &result_.codes[p]);
    }
    for (int k = 0; k < kLogical; ++k) read(kMapBase + 4 * k, &result_.map[k]);
    ops_.push_back({false, false, 0x000, 0, [this](uint32_t v, bool) { result_.tx_id = v; }});
    if (setup_.read_tx_map)
        for (int k = 0; k < kLogical; ++k) read_tx(0x100 + 4 * uint32_t(k), &result_.tx_map[k]);
}

void Link::write_trace() {
    static const int traced[] = {0, 3, 5, 7, 9};
    for (int lane : traced)
        *trace_ << std::fixed << (now_ * 1e-6) << "," << lane << "," << trim_[lane] << "," << code_[lane] << ","
                << ((trace_flags_[lane] >> 24) & 0x7F) << "\n";
}

Result Link::run() {
    // Start every clock and hold both dies in reset
    tx_->rst_n = 0;
    rx_->rst_n = 0;
    tx_->clk125 = tx_->clk250 = 0;
    rx_->clk125 = rx_->rclk250 = 0;
    rx_->lclk = 0;
    eval_tx();
    eval_rx();
    at(kTxStart, TxRise, 0, 0);
    at(int64_t(std::llround(local_start_)), LocalRise);
    at(kResetRelease, Release);
    if (!setup_.clock_dead)
        at(kTxStart + std::llround(params_.clock_pad_ps + params_.clock_rx_ps), Fclk, 0, 0);
    if (trace_) {
        *trace_ << "time_us,lane,trim,deskew_code,flags\n";
        at(0, Trace);
    }

    int64_t limit = kResetRelease + int64_t(setup_.limit_us * 1e6);
    bool readback = false;
    while (!queue_.empty()) {
        Event e = queue_.top();
        queue_.pop();
        now_ = e.t;
        switch (e.kind) {
        case TxRise: on_tx_rise(e.index); break;
        case TxFall:
            tx_->clk250 = 0;
            tx_dirty_ = true;
            break;
        case LocalRise: on_local_rise(); break;
        case LocalFall:
            rx_->clk125 = 0;
            rx_dirty_ = true;
            break;
        case Fclk: on_fclk(e.index); break;
        case Sclk: on_sclk(e.lane, e.index, false); break;
        case SclkB: on_sclk(e.lane, e.index, true); break;
        case Lclk: on_lclk(e.lane, e.index); break;
        case LclkFall:
            rx_->lclk &= ~(1u << e.lane);
            rx_dirty_ = true;
            break;
        case Rclk: on_rclk(e.index); break;
        case RclkFall:
            rx_->rclk250 = 0;
            rx_dirty_ = true;
            break;
        case Release:
            std::printf("model: reset released at %.3f us\n", now_ * 1e-6);
            tx_->rst_n = 1;
            rx_->rst_n = 1;
            tx_dirty_ = rx_dirty_ = true;
            break;
        case Trace:
            write_trace();
            at(now_ + int64_t(kTraceStep), Trace);
            break;
        case Drift: {
            double fraction = std::min(1.0, (now_ - walk_start_) / (setup_.walk_us * 1e6));
            params_ = blend(near_, *far_, fraction);
            if (fraction < 1.0) at(now_ + int64_t(kDriftStep), Drift);
            else std::printf("model: walk ended at %s, holding for %.0f us\n", far_->source.c_str(), setup_.hold_us);
            break;
        }
        }

        // Stop at the end of the run or the limit, then read every register back
        if (!readback && (now_ >= limit || (end_time_ >= 0 && now_ >= end_time_))) {
            if (now_ >= limit && !result_.link_up && !result_.failed)
                std::printf("model: training neither reached LINK_UP nor FAILED within %.0f us (%s)\n",
                            setup_.limit_us, status_names(result_.status).c_str());
            result_.stopped_at_limit = end_time_ < 0 || now_ < end_time_;
            if (walking_) result_.walked_us = (now_ - walk_start_) * 1e-6;
            if (result_.stopped_at_limit)
                std::printf("model: the run reached its limit of %.0f us before it finished\n", setup_.limit_us);
            readback = true;
            host_ = Readback;
            mission_ = false;
            finish_readback();
        }
        if (readback && ops_.empty()) break;
        if (readback && now_ > limit + 50000000) break;
    }
    for (int p = 0; p < kLanes; ++p) {
        result_.trim[p] = trim_[p];
        result_.code[p] = code_[p];
        result_.chunk_start[p] = int(((lanes_[p].last_even_index % 16) + 16) % 16);
    }
    result_.final_params = params_;
    tx_->final();
    rx_->final();
    return result_;
}

}  // namespace purlin
