// Link run
#pragma once

#include <algorithm>
#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <iosfwd>
#include <memory>
#include <queue>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

#include "firmware_host.h"
#include "link.h"
#include "params.h"

// Declare the Verilated models only, so that link_run.cpp alone needs their generated headers
class VerilatedContext;
class Vpurlin_rx;
class Vpurlin_tx;

namespace purlin {

// Lanes and clocks, times in ps
constexpr int kLanes = 18;
constexpr int kLogical = 16;
constexpr int64_t kTxPeriod = 4000;          // clk250
constexpr int64_t kForwardedPeriod = 1000;   // ck1g and fclk
constexpr double kLocalPeriod = 8001.3;      // RX clk125, its own oscillator
constexpr int64_t kTxStart = 1000;
constexpr int64_t kResetRelease = 200000;
constexpr double kTraceStep = 100000;        // trace sample spacing in ps
constexpr double kDriftStep = 50000;         // parameter update spacing in ps while walking

// RX register map
constexpr uint32_t kId = 0x000, kCtrl = 0x004, kStatus = 0x008, kTrainCycles = 0x00C, kFlagged = 0x010,
                   kReplica = 0x014, kSweep = 0x018, kLaneBase = 0x040, kCodesBase = 0x0C0, kMapBase = 0x100;

// LANE_CODES 16 and 17 at 0x0C0 + 4p would overlap MAP 0 and 1, so the logic puts them at 0x140 and 0x144
constexpr uint32_t kCodesSpareBase = 0x140;
inline uint32_t codes_address(int p) { return p < 16 ? kCodesBase + 4 * p : kCodesSpareBase + 4 * (p - 16); }
// SWEEP's reset value, the trim bias of the deskew training, which no host changes
constexpr int kSweepReset = 24;
constexpr uint32_t kStart = 1u << 0, kRefsel = 1u << 1, kTrack = 1u << 2, kFramedReady = 1u << 3,
                   kMapWritten = 1u << 4;
constexpr uint32_t kLinkUp = 1u << 5, kFailed = 1u << 6, kClockDead = 1u << 7, kWantFramed = 1u << 8,
                   kWantMap = 1u << 9, kTooManyBad = 1u << 10, kTimeout = 1u << 11, kNoLock = 1u << 16;
constexpr uint32_t kCalFail = 1u << 24, kCalOpposite = 1u << 25, kNoRun = 1u << 26, kNoCompleteRun = 1u << 27,
                   kFrameFail = 1u << 28, kWrongLane = 1u << 29, kTrained = 1u << 30;
constexpr uint32_t kRxId = 0x50524C52, kTxId = 0x50524C54;

// Bad command line or input file, which stops the model with exit code 2
struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Read and write a field of a wide Verilated port
template <class Wide>
uint32_t field(const Wide &w, int lsb, int width) {
    uint32_t v = 0;
    for (int i = 0; i < width; ++i) {
        int b = lsb + i;
        v |= ((uint32_t(w[b >> 5]) >> (b & 31)) & 1u) << i;
    }
    return v;
}

template <class Wide>
void set_field(Wide &w, int lsb, int width, uint32_t value) {
    for (int i = 0; i < width; ++i) {
        int b = lsb + i;
        uint32_t mask = 1u << (b & 31);
        if ((value >> i) & 1) w[b >> 5] |= mask;
        else w[b >> 5] &= ~mask;
    }
}

// Read the code that a 127-bit thermometer at lsb holds as its count of ones, and whether its
// highest one sits where a thermometer of that code puts it
template <class Wide>
int thermometer_code(const Wide &w, int lsb, bool *top_set) {
    int ones = 0;
    for (int i = 0; i < 127; i += 32) ones += __builtin_popcount(field(w, lsb + i, std::min(32, 127 - i)));
    *top_set = ones == 0 || field(w, lsb + ones - 1, 1);
    return ones;
}

// Names of the lane flags and status bits set in a register
std::string flag_names(uint32_t lane);
std::string status_names(uint32_t status);

// What makes each physical lane differ
struct LaneStimulus {
    double skew_ps = 0;
    double mismatch_mv = 0;
    double residue_mv[2] = {0, 0};   // even, odd, at the slicer input
    bool stuck = false;
    int extra_bits = 0;
    std::vector<std::array<double, 2>> offsets;   // measured input offset of each slicer at every trim code
};

// Input-referred offset of one slicer of a lane at a trim code
double lane_offset_mv(const Params &p, int trim, const LaneStimulus &s, int slicer);

// Sequencer states
constexpr int kStateTrim = 2, kStateDeskew = 3, kStateAlign = 5, kStateLinkUp = 8;

std::string state_name(int state);

// What one scenario changes in the link and its host
struct Setup {
    std::string scenario;
    std::array<LaneStimulus, kLanes> lanes;
    bool clock_dead = false;
    bool wrong_map = false;
    std::array<int, kLanes> forced_phase;
    long mission_words = 4000;
    double walk_us = 0, hold_us = 0;
    double limit_us = 80;
    // Retrains after the first LINK_UP, each restarted once more in the state given (LINK_UP for none)
    std::vector<int> retrains;
    // Time after reset release before which no retrain starts, 0 to start each once its mission ends
    double retrain_at_us = 0;
    bool firmware_host = false;
    bool read_tx_map = false;
    // Stop the forwarded clock after this edge of a mission word, counted from the edge whose rclk250
    // edge raises rx_valid, and run on for stop_hold_us; -1 keeps the clock running
    int clock_stop_edge = -1;
    double stop_hold_us = 10;
    Setup() { forced_phase.fill(-1); }
};

// Registers and mission figures of one training
struct Training {
    int restart_in = -1;        // state in which the host restarts it, -1 for none
    int restarted_from = -1;    // state the host saw when it restarted
    bool link_up = false, failed = false, latency_found = false;
    bool saw_want_framed = false, saw_want_map = false;
    bool ctrl_read = false;
    uint32_t ctrl_started = 0;  // CTRL once the sequencer has left IDLE
    double training_us = 0;     // last START to the host's read of LINK_UP
    uint32_t status = 0, flagged = 0, train_cycles = 0;
    std::array<uint32_t, kLanes> lane{}, codes{};
    std::array<uint32_t, kLogical> map{};
    long errors = 0, bits = 0, words = 0;
};

// Registers and mission figures of the whole run, read back at its end
struct Result {
    bool link_up = false, failed = false, latency_found = false;
    bool stopped_at_limit = false;
    bool retrain_late = false;
    int bus_errors = 0, firmware_result = -1;
    double walked_us = 0;
    std::vector<Training> trainings;
    uint32_t status = 0, id = 0, tx_id = 0, train_cycles = 0, flagged = 0, replica = 0, sweep = 0;
    double training_us = 0, failed_us = 0;
    std::array<uint32_t, kLanes> lane{}, codes{};
    std::array<uint32_t, kLogical> map{}, tx_map{};
    std::array<int, kLanes> trim{}, code{};
    std::array<int, kLanes> chunk_start{};
    std::vector<int> phases_used;
    long errors = 0, bits = 0, words = 0;
    int latency = 0;
    // Logical lanes of rx_data that held anything but zeros when the registers were read back
    int data_lanes_nonzero = 0;
    int deskew_mismatches = 0, replica_mismatches = 0;
    // Forwarded clock stopped in mission: when, rx_valid as the clock stopped, the last local edge
    // that saw rx_valid high, and how long the run went on
    bool clock_stopped = false;
    double stop_us = 0, stopped_for_us = 0, last_valid_after_stop_ns = -1;
    int valid_at_stop = -1;
    std::string latency_report;
    Params final_params;
};

// Both dies with their lanes, clocks and host, run as one event loop
class Link {
  public:
    Link(const Params &near, const Params *far, const Setup &setup, uint64_t seed, std::ostream *trace);
    ~Link();

    Result run();

  private:
    enum Kind { TxRise, TxFall, LocalRise, LocalFall, Fclk, FclkFall, Sclk, SclkB, Lclk, LclkFall, Rclk, RclkFall,
                Release, Trace, Drift };
    struct Event {
        int64_t t;
        uint64_t seq;
        int kind, lane;
        int64_t index;
        bool operator>(const Event &o) const { return t != o.t ? t > o.t : seq > o.seq; }
    };
    struct Lane {
        BitStream stream;
        Deserialiser deser;
        std::mt19937_64 rng;
        bool in_reset = false;
        uint8_t even_word = 0, odd_word = 0;
        long last_even_index = 0;   // stream index of the even q0 of the latest load
    };
    struct ApbOp {
        bool rx, write;
        uint32_t addr, data;
        std::function<void(uint32_t, bool)> done;
    };

    void at(int64_t t, int kind, int lane = 0, int64_t index = 0) {
        queue_.push(Event{t, seq_++, kind, lane, index});
    }
    double gauss(std::mt19937_64 &r, double sigma) { return std::normal_distribution<double>(0, sigma)(r); }
    int next_phase(int p) {
        int phase = setup_.forced_phase[p] >= 0 ? setup_.forced_phase[p]
                                                 : std::uniform_int_distribution<int>(0, 3)(lanes_[p].rng);
        result_.phases_used.push_back(phase);
        return phase;
    }

    void eval_tx();
    void eval_rx();
    void settle() {
        if (tx_dirty_) eval_tx();
        if (rx_dirty_) eval_rx();
    }

    void on_tx_rise(int64_t k);
    void on_local_rise();
    void on_fclk(int64_t m);
    void on_sclk(int p, int64_t m, bool odd);
    void on_lclk(int p, int64_t m);
    void on_rclk(int64_t m);
    void apb_edge(bool rx, bool before);
    void host_step();
    void begin_retrain();
    void firmware_step();
    void start_firmware(int (*entry)(void));
    void serve_firmware();
    void firmware_access_done(const FirmwareTask::Pending &p, uint32_t data, bool error);
    void firmware_finished();
    void update_ctrl(uint32_t set, uint32_t clear, std::function<void()> done = nullptr);
    void retrain_steps(std::function<void()> done);
    void end_training();
    void finish_readback();
    void read_training_registers();
    void write_trace();
    double decide(int p, int slicer);

    const Params &near_;
    const Params *far_;
    Params params_;
    Setup setup_;
    std::ostream *trace_;
    std::mt19937_64 rng_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpurlin_tx> tx_;
    std::unique_ptr<Vpurlin_rx> rx_;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    uint64_t seq_ = 0;
    int64_t now_ = 0;
    std::array<Lane, kLanes> lanes_;
    bool tx_dirty_ = true, rx_dirty_ = true;
    int tx_clocks_ = 0;
    uint32_t rx_lclk_seen_ = 0;
    bool rx_local_seen_ = false, rx_rclk_seen_ = false;
    int rclk_phase_ = 0;
    double local_start_ = 0;
    int64_t local_count_ = 0;

    // Receiver outputs as last evaluated
    std::array<int, kLanes> trim_{}, code_{};
    uint32_t lane_rst_ = 0;
    bool cal_ = false, swap_ = false, refsel_ = false;
    int replica_code_ = 0;
    int64_t stop_after_ = -1, stop_time_ = -1;
    bool replica_rise_ = false, replica_fall_ = false;
    std::mt19937_64 replica_rng_{12345};

    // Host
    std::deque<ApbOp> ops_;
    int apb_phase_ = 0;   // 0 idle, 1 setup, 2 access
    enum HostState { Waiting, Polling, Mission, Restarting, Pausing, Readback, Done } host_ = Waiting;
    bool framed_done_ = false, map_done_ = false;
    int trace_lane_index_ = 0;
    std::array<uint32_t, kLanes> trace_flags_{};
    std::array<uint32_t, kLogical> rx_map_{};
    int64_t end_time_ = -1;
    Training training_;
    size_t next_retrain_ = 0;
    int64_t start_time_ = 0;
    int64_t restart_seen_ = -1;
    int last_state_ = -1;

    // Firmware host
    std::unique_ptr<FirmwareTask> firmware_;
    bool in_local_rise_ = false;
    int64_t wake_rise_ = -1, wake_ps_ = -1;
    uint32_t ctrl_written_ = 0;

    // Data
    std::vector<std::array<uint16_t, kLogical>> tx_words_;
    std::vector<std::array<uint16_t, kLogical>> rx_words_;
    std::mt19937_64 data_rng_{0xC0FFEE};
    bool mission_ = false;
    long mission_rx_start_ = 0;
    bool locked_ = false;
    long latency_ = 0;
    bool walking_ = false;
    int64_t walk_start_ = 0;
    Result result_;
};

}  // namespace purlin
