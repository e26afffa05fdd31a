// Characterisation parameters

#include "params.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace {

const std::vector<std::string> keys = {
    "corner", "process", "temp_c", "vdd_v", "vddq_tx_v", "vddq_rx_v", "ui_ps", "pulse_start_ps", "pulse_step_ps",
    "pulse_low_mv", "pulse_mv", "vmid_mv", "clock_pad_ps", "clock_duty", "clock_rx_ps", "deskew_codes",
    "deskew_sclk_ps", "deskew_sclk_b_ps", "replica_codes", "replica_ps", "front_end_ps", "div4_ps", "preamp_gain",
    "preamp_bandwidth_ghz", "preamp_offset_mv", "preamp_noise_uv", "vref_mv", "vref_step_mv"};

const std::set<std::string> names = {"corner", "process"};

struct Entry {
    int line;
    std::vector<std::string> words;
};

std::vector<double> numbers(const std::string &source, const std::string &key, const Entry &entry) {
    std::vector<double> values;
    for (const auto &word : entry.words) {
        char *end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
            throw ParamsError(source + ":" + std::to_string(entry.line) + ": " + key + " value '" + word +
                              "' is not a finite number");
        values.push_back(value);
    }
    return values;
}

void require(bool condition, const std::string &source, const std::string &message) {
    if (!condition) throw ParamsError(source + ": " + message);
}

CodeTable table(const std::string &source, const std::vector<double> &codes, const std::vector<double> &values,
                const std::string &codes_key, const std::string &values_key, double top) {
    require(codes.size() >= 2, source, codes_key + " needs at least two codes");
    require(codes.size() == values.size(), source,
            values_key + " has " + std::to_string(values.size()) + " values for " + std::to_string(codes.size()) +
                " codes in " + codes_key);
    require(codes.front() == 0, source, codes_key + " must start at code 0");
    require(codes.back() >= top, source, codes_key + " must reach code " + std::to_string(int(top)));
    for (size_t i = 1; i < codes.size(); ++i)
        require(codes[i] > codes[i - 1], source, codes_key + " must increase");
    for (double code : codes)
        require(code == std::floor(code), source, codes_key + " must hold whole codes");
    return CodeTable{codes, values};
}

double lerp(double a, double b, double f) { return a + (b - a) * f; }

}  // namespace

double CodeTable::at(double code) const {
    // Extrapolate from the end segments, for a code past the last one measured
    size_t i = 1;
    while (i + 1 < codes.size() && code > codes[i]) ++i;
    double f = (code - codes[i - 1]) / (codes[i] - codes[i - 1]);
    return values[i - 1] + (values[i] - values[i - 1]) * f;
}

double Params::pulse(double t) const {
    double x = (t - pulse_start_ps) / pulse_step_ps;
    if (x < 0 || x > double(pulse_mv.size() - 1)) return 0.0;
    size_t i = size_t(x);
    if (i + 1 >= pulse_mv.size()) return pulse_mv.back();
    double f = x - double(i);
    return pulse_mv[i] + (pulse_mv[i + 1] - pulse_mv[i]) * f;
}

double Params::offset_mv(int code) const { return preamp_offset_mv.at(std::clamp(code, 0, 127)); }

Params parse_params(const std::string &text, const std::string &source) {
    // Split lines into keys and values
    std::map<std::string, Entry> entries;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream words(line);
        std::string key, word;
        if (!(words >> key)) continue;
        Entry entry{number, {}};
        while (words >> word) entry.words.push_back(word);
        if (std::find(keys.begin(), keys.end(), key) == keys.end())
            throw ParamsError(source + ":" + std::to_string(number) + ": unknown key '" + key + "'");
        if (entries.count(key))
            throw ParamsError(source + ":" + std::to_string(number) + ": " + key + " given twice");
        if (entry.words.empty())
            throw ParamsError(source + ":" + std::to_string(number) + ": " + key + " has no value");
        entries[key] = entry;
    }
    for (const auto &key : keys)
        if (!entries.count(key)) throw ParamsError(source + ": missing key '" + key + "'");

    // Read every value
    std::map<std::string, std::vector<double>> values;
    for (const auto &key : keys) {
        if (names.count(key)) {
            require(entries[key].words.size() == 1, source, key + " must be one name");
            continue;
        }
        values[key] = numbers(source, key, entries[key]);
    }
    auto one = [&](const std::string &key) {
        require(values[key].size() == 1, source, key + " must be one number, got " +
                                                      std::to_string(values[key].size()));
        return values[key][0];
    };

    Params p;
    p.source = source;
    p.corner = entries["corner"].words[0];
    p.process = entries["process"].words[0];
    p.temp_c = one("temp_c");
    p.vdd_v = one("vdd_v");
    p.vddq_tx_v = one("vddq_tx_v");
    p.vddq_rx_v = one("vddq_rx_v");
    p.ui_ps = one("ui_ps");
    p.pulse_start_ps = one("pulse_start_ps");
    p.pulse_step_ps = one("pulse_step_ps");
    p.pulse_low_mv = one("pulse_low_mv");
    p.pulse_mv = values["pulse_mv"];
    p.vmid_mv = one("vmid_mv");
    p.clock_pad_ps = one("clock_pad_ps");
    p.clock_duty = one("clock_duty");
    p.clock_rx_ps = one("clock_rx_ps");
    p.deskew_sclk = table(source, values["deskew_codes"], values["deskew_sclk_ps"], "deskew_codes", "deskew_sclk_ps", 126);
    p.deskew_sclk_b = table(source, values["deskew_codes"], values["deskew_sclk_b_ps"], "deskew_codes",
                            "deskew_sclk_b_ps", 126);
    p.replica = table(source, values["replica_codes"], values["replica_ps"], "replica_codes", "replica_ps", 126);
    p.front_end_ps = one("front_end_ps");
    p.div4_ps = one("div4_ps");
    p.preamp_gain = one("preamp_gain");
    p.preamp_bandwidth_ghz = one("preamp_bandwidth_ghz");
    p.preamp_offset_mv = values["preamp_offset_mv"];
    p.preamp_noise_uv = one("preamp_noise_uv");
    p.vref_mv = one("vref_mv");
    p.vref_step_mv = one("vref_step_mv");

    // Check the ranges the model relies on
    require(p.ui_ps == 500, source, "ui_ps must be 500 for the 2 Gb/s slice, got " + std::to_string(p.ui_ps));
    require(p.pulse_step_ps > 0, source, "pulse_step_ps must be positive");
    // Count each sample as one step of time, as the characterisation does
    require(p.pulse_step_ps * p.pulse_mv.size() >= 14 * p.ui_ps, source,
            "pulse_mv must cover at least 14 UI, it covers " +
                std::to_string(p.pulse_step_ps * p.pulse_mv.size() / p.ui_ps) + " UI");
    require(p.clock_pad_ps >= 0 && p.clock_pad_ps <= 1000, source, "clock_pad_ps must lie in 0..1000");
    require(p.clock_duty > 0.2 && p.clock_duty < 0.8, source, "clock_duty must lie between 0.2 and 0.8");
    require(p.clock_rx_ps > 0, source, "clock_rx_ps must be positive");
    require(p.div4_ps > 0 && p.div4_ps < p.ui_ps, source, "div4_ps must lie between 0 and one UI");
    require(p.front_end_ps >= 0, source, "front_end_ps must not be negative");
    require(p.preamp_gain > 0, source, "preamp_gain must be positive");
    require(p.preamp_noise_uv >= 0, source, "preamp_noise_uv must not be negative");
    require(p.vref_step_mv > 0, source, "vref_step_mv must be positive");
    require(p.preamp_offset_mv.size() == 128, source,
            "preamp_offset_mv needs 128 values, got " + std::to_string(p.preamp_offset_mv.size()));
    for (double code = 0; code <= 126; ++code) {
        require(p.deskew_sclk.at(code) > p.front_end_ps, source, "deskew_sclk_ps must exceed front_end_ps");
        require(p.deskew_sclk_b.at(code) > p.deskew_sclk.at(code), source,
                "deskew_sclk_b_ps must come after deskew_sclk_ps at every code");
    }
    return p;
}

Params read_params(const std::string &path) {
    std::ifstream file(path);
    if (!file) throw ParamsError(path + ": cannot be read");
    std::stringstream text;
    text << file.rdbuf();
    return parse_params(text.str(), path);
}

Params blend(const Params &a, const Params &b, double fraction) {
    // Resample b's pulse on a's grid, so one grid serves both
    Params p = a;
    auto mix = [&](double x, double y) { return lerp(x, y, fraction); };
    p.vddq_tx_v = mix(a.vddq_tx_v, b.vddq_tx_v);
    p.vddq_rx_v = mix(a.vddq_rx_v, b.vddq_rx_v);
    p.temp_c = mix(a.temp_c, b.temp_c);
    p.vdd_v = mix(a.vdd_v, b.vdd_v);
    p.pulse_low_mv = mix(a.pulse_low_mv, b.pulse_low_mv);
    for (size_t i = 0; i < p.pulse_mv.size(); ++i) {
        double t = a.pulse_start_ps + a.pulse_step_ps * i;
        p.pulse_mv[i] = mix(a.pulse_mv[i], b.pulse(t));
    }
    p.vmid_mv = mix(a.vmid_mv, b.vmid_mv);
    p.clock_pad_ps = mix(a.clock_pad_ps, b.clock_pad_ps);
    p.clock_duty = mix(a.clock_duty, b.clock_duty);
    p.clock_rx_ps = mix(a.clock_rx_ps, b.clock_rx_ps);
    auto table_mix = [&](const CodeTable &x, const CodeTable &y) {
        CodeTable t;
        for (int code = 0; code <= 127; ++code) {
            t.codes.push_back(code);
            t.values.push_back(mix(x.at(code), y.at(code)));
        }
        return t;
    };
    p.deskew_sclk = table_mix(a.deskew_sclk, b.deskew_sclk);
    p.deskew_sclk_b = table_mix(a.deskew_sclk_b, b.deskew_sclk_b);
    p.replica = table_mix(a.replica, b.replica);
    p.front_end_ps = mix(a.front_end_ps, b.front_end_ps);
    p.div4_ps = mix(a.div4_ps, b.div4_ps);
    p.preamp_gain = mix(a.preamp_gain, b.preamp_gain);
    p.preamp_bandwidth_ghz = mix(a.preamp_bandwidth_ghz, b.preamp_bandwidth_ghz);
    for (int code = 0; code < 128; ++code) p.preamp_offset_mv[code] = mix(a.preamp_offset_mv[code], b.preamp_offset_mv[code]);
    p.preamp_noise_uv = mix(a.preamp_noise_uv, b.preamp_noise_uv);
    p.vref_mv = mix(a.vref_mv, b.vref_mv);
    p.vref_step_mv = mix(a.vref_step_mv, b.vref_step_mv);
    return p;
}
