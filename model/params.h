// Characterisation parameters
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

struct ParamsError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A table measured at a few codes, read by linear interpolation
struct CodeTable {
    std::vector<double> codes;
    std::vector<double> values;
    double at(double code) const;
};

struct Params {
    std::string corner, process, source;
    double temp_c = 0, vdd_v = 0, vddq_tx_v = 0, vddq_rx_v = 0;
    double ui_ps = 0;
    double pulse_start_ps = 0, pulse_step_ps = 0, pulse_low_mv = 0;
    std::vector<double> pulse_mv;
    double vmid_mv = 0;
    double clock_pad_ps = 0, clock_duty = 0, clock_rx_ps = 0;
    CodeTable deskew_sclk, deskew_sclk_b, replica;
    double front_end_ps = 0, div4_ps = 0;
    double preamp_gain = 0, preamp_bandwidth_ghz = 0;
    std::vector<double> preamp_offset_mv;
    double preamp_noise_uv = 0;
    double vref_mv = 0, vref_step_mv = 0;

    // Pulse response above pulse_low_mv, t after the bit's slot start
    double pulse(double t) const;
    double pulse_end_ps() const { return pulse_start_ps + pulse_step_ps * (pulse_mv.size() - 1); }
    double offset_mv(int code) const;
};

Params read_params(const std::string &path);
Params parse_params(const std::string &text, const std::string &source);

// Blend two parameter sets, fraction 0 giving a and 1 giving b
Params blend(const Params &a, const Params &b, double fraction);
