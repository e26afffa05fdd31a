// Link equations

#include "link.h"

#include <algorithm>
#include <cmath>
#include <limits>

#include "bit_order.h"

namespace purlin {

double q_function(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

double log10_q(double x) {
    // Use the asymptotic series where erfc underflows
    if (x < 30) return std::log10(std::max(q_function(x), 1e-320));
    double ln = -0.5 * x * x - std::log(x * std::sqrt(2 * M_PI)) + std::log1p(-1 / (x * x));
    return ln / std::log(10.0);
}

double noise_sigma_mv(const Params &p) {
    double preamp = p.preamp_noise_uv / 1000.0;
    double slicer = kSlicerNoiseMv / p.preamp_gain;
    return std::sqrt(preamp * preamp + slicer * slicer);
}

std::vector<uint8_t> prbs7_period() {
    std::vector<uint8_t> bits(127);
    unsigned state = 0x7F;
    for (auto &b : bits) {
        unsigned bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | bit) & 0x7F;
        b = uint8_t(bit);
    }
    return bits;
}

double pad_mv(const Params &p, const BitStream &stream, double t_ps, double skew_ps) {
    // Sum the pulses of every bit whose response reaches t
    double local = t_ps - skew_ps - stream.first_slot_ps;
    long first = long(std::ceil((local - p.pulse_end_ps()) / p.ui_ps));
    long last = long(std::floor((local - p.pulse_start_ps) / p.ui_ps));
    double v = p.pulse_low_mv;
    for (long n = std::max(first, 0L); n <= last; ++n)
        if (stream.at(n)) v += p.pulse(local - n * p.ui_ps);
    return v;
}

double slicer_offset_mv(const Params &p, int trim, double mismatch_mv, double residue_mv) {
    return p.offset_mv(trim) + mismatch_mv + residue_mv / p.preamp_gain;
}

namespace {

// Pad levels of the 127 patterns at one phase, bit value alongside
void pattern_levels(const Params &p, double phase, std::vector<double> &levels, std::vector<uint8_t> &decided) {
    static const std::vector<uint8_t> prbs = prbs7_period();
    long kmin = long(std::ceil((p.pulse_start_ps - phase) / p.ui_ps));
    long kmax = long(std::floor((p.pulse_end_ps() - phase) / p.ui_ps));
    levels.assign(127, p.pulse_low_mv);
    decided.assign(prbs.begin(), prbs.end());
    for (long k = kmin; k <= kmax; ++k) {
        double cursor = p.pulse(phase + k * p.ui_ps);
        if (cursor == 0) continue;
        for (int n = 0; n < 127; ++n)
            if (prbs[((n - k) % 127 + 127) % 127]) levels[n] += cursor;
    }
}

struct Levels {
    double lowest_one, highest_zero;
};

Levels extremes(const Params &p, double phase) {
    std::vector<double> levels;
    std::vector<uint8_t> bits;
    pattern_levels(p, phase, levels, bits);
    Levels out{std::numeric_limits<double>::infinity(), -std::numeric_limits<double>::infinity()};
    for (int n = 0; n < 127; ++n) {
        if (bits[n]) out.lowest_one = std::min(out.lowest_one, levels[n]);
        else out.highest_zero = std::max(out.highest_zero, levels[n]);
    }
    return out;
}

}  // namespace

EyePoint eye_point(const Params &p, double phase, double threshold, double sigma, double jitter) {
    std::vector<double> levels, early, late;
    std::vector<uint8_t> bits, unused;
    pattern_levels(p, phase, levels, bits);
    pattern_levels(p, phase - 1.0, early, unused);
    pattern_levels(p, phase + 1.0, late, unused);
    EyePoint point{std::numeric_limits<double>::infinity(), -std::numeric_limits<double>::infinity(), 0, 0};
    std::vector<double> logs;
    for (int n = 0; n < 127; ++n) {
        // Add the jitter through the local slope
        double slope = (late[n] - early[n]) / 2.0;
        double total = std::sqrt(sigma * sigma + slope * slope * jitter * jitter);
        double distance = bits[n] ? levels[n] - threshold : threshold - levels[n];
        if (bits[n]) point.lowest_one = std::min(point.lowest_one, levels[n]);
        else point.highest_zero = std::max(point.highest_zero, levels[n]);
        logs.push_back(total > 0 ? log10_q(distance / total) : (distance > 0 ? -400.0 : 0.0));
    }
    // Average in the log domain's largest term to stay finite
    double top = *std::max_element(logs.begin(), logs.end());
    double sum = 0;
    for (double l : logs) sum += std::pow(10.0, l - top);
    point.log10_ber = top + std::log10(sum / 127.0);
    point.ber = std::pow(10.0, point.log10_ber);
    return point;
}

double pulse_peak_ps(const Params &p) {
    size_t best = size_t(std::max_element(p.pulse_mv.begin(), p.pulse_mv.end()) - p.pulse_mv.begin());
    return p.pulse_start_ps + p.pulse_step_ps * best;
}

long decided_index(const Params &p, double t) {
    // Take the bit with the largest cursor at t
    long first = long(std::ceil((t - p.pulse_end_ps()) / p.ui_ps));
    long last = long(std::floor((t - p.pulse_start_ps) / p.ui_ps));
    long best = first;
    for (long n = first; n <= last; ++n)
        if (p.pulse(t - n * p.ui_ps) > p.pulse(t - best * p.ui_ps)) best = n;
    return best;
}

double decided_phase_ps(const Params &p, double t) { return t - decided_index(p, t) * p.ui_ps; }

PadEye pad_eye(const Params &p) {
    // Search two UI around the pulse peak at 1 ps, as the eye repeats every UI for a periodic pattern
    double peak = pulse_peak_ps(p);
    int count = int(2 * p.ui_ps) + 1;
    std::vector<double> opening(count);
    double start = peak - p.ui_ps;
    for (int i = 0; i < count; ++i) {
        Levels l = extremes(p, start + i);
        opening[i] = l.lowest_one - l.highest_zero;
    }
    int best = int(std::max_element(opening.begin(), opening.end()) - opening.begin());
    PadEye eye;
    eye.height_mv = opening[best];
    double tolerance = std::max(1e-3 * std::fabs(eye.height_mv), 1e-9);
    int low = best, high = best;
    while (low > 0 && opening[low - 1] >= eye.height_mv - tolerance) --low;
    while (high < count - 1 && opening[high + 1] >= eye.height_mv - tolerance) ++high;
    eye.centre_ps = start + 0.5 * (low + high);
    if (eye.height_mv <= 0) return eye;

    // Interpolate the ends of the open stretch
    low = high = best;
    while (low > 0 && opening[low - 1] > 0) --low;
    while (high < count - 1 && opening[high + 1] > 0) ++high;
    double left = low > 0 ? start + low - opening[low] / (opening[low] - opening[low - 1]) : start;
    double right = high < count - 1 ? start + high + opening[high] / (opening[high] - opening[high + 1])
                                    : start + count - 1;
    eye.open_from_ps = left;
    eye.open_to_ps = right;
    eye.width_ui = (right - left) / p.ui_ps;
    return eye;
}

double eye_slack_mv(const Params &p, double phase, double threshold) {
    Levels l = extremes(p, phase);
    return std::min(l.lowest_one - threshold, threshold - l.highest_zero);
}

Margin margin_at(const Params &p, double phase, double threshold) {
    auto slack = [&](double t) { return eye_slack_mv(p, t, threshold); };
    Margin m;
    m.mv = slack(phase);
    if (m.mv <= 0) return m;

    // Walk out at 1 ps each way to where the eye closes at this threshold
    auto edge = [&](double direction) {
        double previous = m.mv;
        for (int step = 1; step <= int(p.ui_ps); ++step) {
            double now = slack(phase + direction * step);
            if (now <= 0) return step - 1 + previous / (previous - now);
            previous = now;
        }
        return p.ui_ps;
    };
    m.ps = std::min(edge(-1), edge(+1));
    return m;
}

void Deserialiser::restart(int phase) {
    running_ = true;
    phase_ = phase & 3;
    count_ = 0;
}

bool Deserialiser::sclk_rise(long) {
    if (!running_) return false;
    bool load = (count_ % 4) == phase_;
    ++count_;
    return load;
}

// Each deserialiser retimes lclk on its own clock's next rising edge before loading its word. The odd
// one loads at the sclk_b rise half a period after sclk rise k, holding the sclk_b decisions k-4..k-1;
// the even one loads at sclk rise k+1, after its shift on the sclk fall that follows k, so it holds
// the sclk decisions k-3..k. The odd word therefore starts half a UI earlier.
uint8_t Deserialiser::even_word(long k) const {
    uint8_t word = 0;
    for (int q = 0; q < 4; ++q) word |= uint8_t(even_[(k - 3 + q) & 7] << q);
    return word;
}

uint8_t Deserialiser::odd_word(long k) const {
    uint8_t word = 0;
    for (int q = 0; q < 4; ++q) word |= uint8_t(odd_[(k - 4 + q) & 7] << q);
    return word;
}

uint8_t chunk_from_words(uint8_t even_word, uint8_t odd_word) {
    uint8_t chunk = 0;
    for (int k = 0; k < kChunkBits; ++k) {
        const auto &entry = kBitOrder[k];
        uint8_t word = entry.odd ? odd_word : even_word;
        chunk |= uint8_t(((word >> entry.deserialiser_output) & 1) << k);
    }
    return chunk;
}

int serialiser_input(int chunk_bit) { return kBitOrder[chunk_bit].serialiser_input; }

}  // namespace purlin
