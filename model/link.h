// Link equations
#pragma once

#include <cstdint>
#include <vector>

#include "params.h"

namespace purlin {

// Assumed noise and jitter, stated beside every figure that uses them
constexpr double kSlicerNoiseMv = 2.0;   // rms at the slicer input
constexpr double kJitterPs = 2.0;        // rms on every sampling instant

// Q function and its base-10 logarithm, finite far into the tail
double q_function(double x);
double log10_q(double x);

// Input-referred noise of one decision
double noise_sigma_mv(const Params &p);

// One PRBS7 period as 0 and 1, x^7 + x^6 + 1 from seed 0x7F
std::vector<uint8_t> prbs7_period();

// Bits of one lane in time order, slot n starting at first_slot_ps + n * ui
struct BitStream {
    double first_slot_ps = 0;
    std::vector<uint8_t> bits;
    uint8_t at(long n) const { return (n < 0 || n >= long(bits.size())) ? 0 : bits[n]; }
};

// Pad voltage of a lane whose bits arrive skew_ps late
double pad_mv(const Params &p, const BitStream &stream, double t_ps, double skew_ps);

// Slicer offset referred to the receiver input
double slicer_offset_mv(const Params &p, int trim, double mismatch_mv, double residue_mv);

// Eye of one lane over the 127 PRBS7 patterns of its cursors, at one phase after its bit's slot start
struct EyePoint {
    double lowest_one = 0, highest_zero = 0;
    double ber = 0, log10_ber = 0;
};
EyePoint eye_point(const Params &p, double phase_ps, double threshold_mv, double sigma_mv, double jitter_ps);

// Time of the pulse's largest sample after the slot start
double pulse_peak_ps(const Params &p);

// Bit decided at an instant after slot 0 starts, the one with the largest cursor there, and its phase
long decided_index(const Params &p, double t_after_slot0_ps);
double decided_phase_ps(const Params &p, double t_after_slot0_ps);

// Inner eye at the pad as measured on the transistor lane: height, width and open stretch
struct PadEye {
    double height_mv = 0, width_ui = 0, centre_ps = 0, open_from_ps = 0, open_to_ps = 0;
};
PadEye pad_eye(const Params &p);

// Distance from a phase to the nearest edge of the eye judged at one threshold
struct Margin {
    double ps = 0, mv = 0;
};
Margin margin_at(const Params &p, double phase_ps, double threshold_mv);

// Smaller of lowest one above and highest zero below a threshold, without noise
double eye_slack_mv(const Params &p, double phase_ps, double threshold_mv);

// Even and odd deserialisers of one lane with its divide-by-four
class Deserialiser {
  public:
    // Restart the divider at phase 0..3 of the sclk rises that follow
    void restart(int phase);
    void hold_reset() { running_ = false; }
    // Record decision of sclk rise j, or of the sclk_b rise that follows it
    void even_decision(long j, uint8_t bit) { even_[j & 7] = bit; }
    void odd_decision(long j, uint8_t bit) { odd_[j & 7] = bit; }
    // Count sclk rise j and return true when lclk rises div4 after it
    bool sclk_rise(long j);
    // Words loaded after the lclk rise that follows sclk rise k, q0 (oldest) in bit 0
    uint8_t even_word(long k) const;
    uint8_t odd_word(long k) const;

  private:
    uint8_t even_[8] = {}, odd_[8] = {};
    bool running_ = false;
    int phase_ = 0;
    long count_ = 0;
};

// Chunk bits in time order from one lclk load, and the serialiser input carrying each chunk bit
uint8_t chunk_from_words(uint8_t even_word, uint8_t odd_word);
int serialiser_input(int chunk_bit);

}  // namespace purlin
