// Verilator testbench of the downmixer model: reads a parameter file, drives the
// model with sampled sines and prints its figures as "name = number" lines.

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "Vdownmixer.h"
#include "verilated.h"

namespace {

const char* const USAGE = "usage: downmixer PARAMETERS [SPECTRUM]";

// Every tone must complete whole periods in one window, which also sets 1 MHz bins.
const double WINDOW = 1e-6;
const double SHORTEST_SETTLE = 100e-9;
const double LONGEST_SETTLE = 20e-6;
const double SETTLE_TIME_CONSTANTS = 20.0;
const double SOURCE_RESISTANCE = 50.0;
const int SMALLEST_TABLE = 5;
// Grid points may be off the uniform grid by this share of a step (printing rounds them)
const double GRID_TOLERANCE = 1e-3;
const int SPECTRUM_TOP_MHZ = 300;
// Level written for an empty bin
const double SPECTRUM_FLOOR_DBV = -300.0;

const char* const SCALAR_KEYS[] = {
    "sample_rate", "rf_frequency", "second_frequency", "lo_frequency", "rf_level",
    "two_tone_level", "lo_emf", "pin_ratio", "transconductance", "a3_in_phase", "a3_quadrature",
    "gate_ratio", "switch_current", "transimpedance", "drain_resistance", "drain_pole",
    "gate_coupling", "gate_transconductance", "drain_common_mode", "gate_common_mode",
    "switching_load",
};

[[noreturn]] void fail(const std::string& message) {
    std::fprintf(stderr, "downmixer: %s\n", message.c_str());
    std::exit(2);
}

struct TableRow {
    double gate;
    double steering;
    double incremental;
};

struct Parameters {
    std::map<std::string, double> scalar;
    std::vector<double> poles;
    std::vector<TableRow> table;

    double operator[](const std::string& key) const { return scalar.at(key); }
};

double parse_number(const std::string& text, const std::string& where) {
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0') fail(where + ": '" + text + "' is not a number");
    if (!std::isfinite(value)) fail(where + ": '" + text + "' is not finite");
    return value;
}

Parameters read_parameters(const std::string& path) {
    std::ifstream file(path);
    if (!file) fail("cannot read " + path);

    Parameters parameters;
    std::map<std::string, int> first_line;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        const std::string where = path + ":" + std::to_string(line_number);
        const auto comment = line.find('#');
        if (comment != std::string::npos) line.erase(comment);
        std::istringstream words(line);
        std::string key;
        if (!(words >> key)) continue;
        std::vector<double> values;
        for (std::string word; words >> word;) values.push_back(parse_number(word, where));

        const bool scalar = std::find(std::begin(SCALAR_KEYS), std::end(SCALAR_KEYS), key)
                            != std::end(SCALAR_KEYS);
        const size_t wanted = key == "table" ? 3 : 1;
        if (!scalar && key != "pole" && key != "table") fail(where + ": unknown key " + key);
        if (values.size() != wanted)
            fail(where + ": " + key + " takes " + std::to_string(wanted) + " value"
                 + (wanted > 1 ? "s" : "") + ", found " + std::to_string(values.size()));

        if (scalar) {
            if (first_line.count(key))
                fail(where + ": " + key + " repeated, first on line " + std::to_string(first_line[key]));
            first_line[key] = line_number;
            parameters.scalar[key] = values[0];
        } else if (key == "pole") {
            if (parameters.poles.size() == 3) fail(where + ": pole repeated, a fourth pole line");
            parameters.poles.push_back(values[0]);
        } else {
            parameters.table.push_back({values[0], values[1], values[2]});
        }
    }
    if (file.bad()) fail("cannot read " + path);

    std::string missing;
    for (const char* key : SCALAR_KEYS)
        if (!parameters.scalar.count(key)) missing += std::string(missing.empty() ? "" : ", ") + key;
    if (parameters.poles.empty()) missing += std::string(missing.empty() ? "" : ", ") + "pole";
    if (parameters.table.empty()) missing += std::string(missing.empty() ? "" : ", ") + "table";
    if (!missing.empty()) fail(path + ": missing key " + missing);
    if (parameters.poles.size() != 3)
        fail(path + ": pole needs three lines, found " + std::to_string(parameters.poles.size()));
    return parameters;
}

// Whole number of cycles of a frequency in the window, or an error
long long window_cycles(double frequency, const std::string& name) {
    const double cycles = frequency * WINDOW;
    const double whole = std::round(cycles);
    if (std::fabs(cycles - whole) > 1e-6 * std::max(1.0, whole))
        fail(name + " of " + std::to_string(frequency) + " Hz is not a whole number of MHz");
    return static_cast<long long>(whole);
}

void check_parameters(const Parameters& parameters) {
    const double sample_rate = parameters["sample_rate"];
    if (sample_rate <= 0.0) fail("sample_rate must be positive");
    for (double pole : parameters.poles) {
        if (pole <= 0.0) fail("pole must be positive, found " + std::to_string(pole));
        if (pole >= sample_rate / 2) fail("pole at or above half the sample rate");
    }
    if (parameters["drain_resistance"] <= 0.0) fail("drain_resistance must be positive");
    const double drain_pole = parameters["drain_pole"];
    if (drain_pole <= 0.0) fail("drain_pole must be positive");
    if (drain_pole >= sample_rate / 2) fail("drain_pole at or above half the sample rate");
    // A negative term would turn the drain-to-gate feedback positive
    for (const char* key : {"gate_coupling", "gate_transconductance"})
        if (parameters[key] < 0.0) fail(std::string(key) + " must not be negative");
    for (const char* key : {"drain_common_mode", "gate_common_mode", "switching_load"})
        if (parameters[key] <= 0.0) fail(std::string(key) + " must be positive");
    window_cycles(sample_rate, "sample_rate");
    for (const char* key : {"rf_frequency", "second_frequency", "lo_frequency"}) {
        const double frequency = parameters[key];
        if (frequency <= 0.0 || frequency >= sample_rate / 2)
            fail(std::string(key) + " must lie between zero and half the sample rate");
        window_cycles(frequency, key);
    }
    // A nonlinear curve of a sampled LO repeats only every few LO periods unless the
    // sample rate is a whole multiple of the LO, and its aliases then fall on the IF bins.
    const double ratio = sample_rate / parameters["lo_frequency"];
    if (std::fabs(ratio - std::round(ratio)) > 1e-9 * ratio)
        fail("sample_rate must be a whole multiple of lo_frequency, or the LO's harmonics alias onto the IF");

    const auto& table = parameters.table;
    const int points = static_cast<int>(table.size());
    if (points < SMALLEST_TABLE)
        fail("table has " + std::to_string(points) + " points, needs at least "
             + std::to_string(SMALLEST_TABLE));
    for (int index = 1; index < points; ++index)
        if (table[index].gate <= table[index - 1].gate)
            fail("table gate voltages do not increase at point " + std::to_string(index + 1));
    const double step = (table.back().gate - table.front().gate) / (points - 1);
    for (int index = 0; index < points; ++index)
        if (std::fabs(table[index].gate - (table.front().gate + index * step)) > GRID_TOLERANCE * step)
            fail("table grid is not uniform at point " + std::to_string(index + 1));
}

double emf_peak(double level_dbm) {
    const double power = 1e-3 * std::pow(10.0, level_dbm / 10.0);
    return std::sqrt(8.0 * SOURCE_RESISTANCE * power);
}

struct Tone {
    long long cycles;  // per window
    double amplitude;
};

struct Record {
    std::vector<double> pin;
    std::vector<double> output;
};

class Bench {
public:
    explicit Bench(const Parameters& parameters)
        : context_(std::make_unique<VerilatedContext>()),
          model_(std::make_unique<Vdownmixer>(context_.get())) {
        const double sample_rate = parameters["sample_rate"];
        samples_ = window_cycles(sample_rate, "sample_rate");
        sine_.resize(samples_);
        cosine_.resize(samples_);
        for (long long index = 0; index < samples_; ++index) {
            const double angle = 2.0 * M_PI * static_cast<double>(index) / static_cast<double>(samples_);
            sine_[index] = std::sin(angle);
            cosine_[index] = std::cos(angle);
        }
        const double lowest_pole = *std::min_element(parameters.poles.begin(), parameters.poles.end());
        double settle = SETTLE_TIME_CONSTANTS / (2.0 * M_PI * lowest_pole);
        if (settle > LONGEST_SETTLE) {
            std::fprintf(stderr, "downmixer: settling cut to %.0f us for a %.3g Hz pole\n",
                         LONGEST_SETTLE * 1e6, lowest_pole);
            settle = LONGEST_SETTLE;
        }
        settle_ = static_cast<long long>(std::ceil(std::max(settle, SHORTEST_SETTLE) * sample_rate));
        lo_cycles_ = window_cycles(parameters["lo_frequency"], "lo_frequency");
        lo_peak_ = parameters["lo_emf"];

        model_->pin_ratio = parameters["pin_ratio"];
        model_->transconductance = parameters["transconductance"];
        model_->a3_in_phase = parameters["a3_in_phase"];
        model_->a3_quadrature = parameters["a3_quadrature"];
        model_->quadrature_frequency = parameters["rf_frequency"];
        model_->gate_ratio = parameters["gate_ratio"];
        model_->switch_current = parameters["switch_current"];
        model_->transimpedance = parameters["transimpedance"];
        model_->drain_resistance = parameters["drain_resistance"];
        model_->drain_pole = parameters["drain_pole"];
        model_->gate_coupling = parameters["gate_coupling"];
        model_->gate_transconductance = parameters["gate_transconductance"];
        model_->drain_common_mode = parameters["drain_common_mode"];
        model_->gate_common_mode = parameters["gate_common_mode"];
        model_->switching_load = parameters["switching_load"];
        model_->sample_rate = sample_rate;
        model_->pole1 = parameters.poles[0];
        model_->pole2 = parameters.poles[1];
        model_->pole3 = parameters.poles[2];

        const auto& table = parameters.table;
        const int points = static_cast<int>(table.size());
        model_->rf_emf = 0.0;
        model_->lo_emf = 0.0;
        model_->reset = 1;
        model_->eval();
        if (points > static_cast<int>(model_->table_capacity))
            fail("table has " + std::to_string(points) + " points, the model holds at most "
                 + std::to_string(model_->table_capacity));
        model_->table_first = table.front().gate;
        model_->table_step = (table.back().gate - table.front().gate) / (points - 1);
        model_->table_length = points;
        model_->table_write = 1;
        for (int index = 0; index < points; ++index) {
            model_->table_index = index;
            model_->table_steering = table[index].steering;
            model_->table_incremental = table[index].incremental;
            clock();
        }
        model_->table_write = 0;
    }

    ~Bench() { model_->final(); }

    // One run from reset: settle, then record one window
    Record run(const std::vector<Tone>& tones, bool lo_on) {
        model_->reset = 1;
        clock();
        model_->reset = 0;
        Record record;
        record.pin.reserve(samples_);
        record.output.reserve(samples_);
        for (long long index = 0; index < settle_ + samples_; ++index) {
            double rf = 0.0;
            for (const Tone& tone : tones) rf += tone.amplitude * sine(tone.cycles, index);
            model_->rf_emf = rf;
            model_->lo_emf = lo_on ? lo_peak_ * sine(lo_cycles_, index) : 0.0;
            clock();
            if (index >= settle_) {
                record.pin.push_back(model_->pin);
                record.output.push_back(model_->if_out);
            }
        }
        return record;
    }

    // Peak amplitude at a whole number of cycles per window, the mean at zero
    double amplitude(const std::vector<double>& wave, long long cycles) const {
        double real_part = 0.0;
        double imaginary_part = 0.0;
        for (long long index = 0; index < samples_; ++index) {
            const long long phase = (cycles * index) % samples_;
            real_part += wave[index] * cosine_[phase];
            imaginary_part += wave[index] * sine_[phase];
        }
        const double magnitude = std::hypot(real_part, imaginary_part) / static_cast<double>(samples_);
        return cycles == 0 ? magnitude : 2.0 * magnitude;
    }

private:
    double sine(long long cycles, long long index) const {
        return sine_[(cycles * index) % samples_];
    }

    void clock() {
        model_->clock = 0;
        model_->eval();
        model_->clock = 1;
        model_->eval();
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vdownmixer> model_;
    long long samples_ = 0;
    long long settle_ = 0;
    long long lo_cycles_ = 0;
    double lo_peak_ = 0.0;
    std::vector<double> sine_;
    std::vector<double> cosine_;
};

// -3 dB frequency of the three prewarped sections, where each has
// |H|^2 = 1 / (1 + (tan(pi f / fs) / tan(pi fp / fs))^2)
double bandwidth(const std::vector<double>& poles, double sample_rate) {
    std::vector<double> warps;
    for (double pole : poles) warps.push_back(std::tan(M_PI * pole / sample_rate));
    auto excess = [&](double warp) {
        double product = 1.0;
        for (double pole_warp : warps) product *= 1.0 + (warp / pole_warp) * (warp / pole_warp);
        return product - 2.0;
    };
    double low = 0.0;
    double high = *std::min_element(warps.begin(), warps.end());
    for (int step = 0; step < 200; ++step) {
        const double middle = 0.5 * (low + high);
        (excess(middle) < 0.0 ? low : high) = middle;
    }
    return sample_rate / M_PI * std::atan(0.5 * (low + high));
}

double decibels(double ratio) { return 20.0 * std::log10(ratio); }

// Nothing is printed unless every figure can be
void print_figures(const std::vector<std::pair<const char*, double>>& figures) {
    for (const auto& [name, value] : figures)
        if (!std::isfinite(value)) fail(std::string(name) + " is not finite (" + std::to_string(value) + ")");
    for (const auto& [name, value] : figures) std::printf("%s = %.6g\n", name, value);
}

void write_spectrum(const std::string& path, const Bench& bench, const std::vector<double>& output) {
    std::ofstream file(path);
    if (!file) fail("cannot write " + path);
    file << "frequency_mhz,level_dbv\n";
    // Bins hold 1 MHz each because the window is 1 us
    for (int megahertz = 0; megahertz <= SPECTRUM_TOP_MHZ; ++megahertz) {
        const double peak = bench.amplitude(output, megahertz);
        const double rms = megahertz == 0 ? peak : peak / std::sqrt(2.0);
        const double level = rms > 0.0 ? std::max(decibels(rms), SPECTRUM_FLOOR_DBV) : SPECTRUM_FLOOR_DBV;
        char row[64];
        std::snprintf(row, sizeof row, "%d,%.3f\n", megahertz, level);
        file << row;
    }
    file.close();
    if (!file) fail("cannot write " + path);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2 || argc > 3) {
        std::fprintf(stderr, "%s\n", USAGE);
        return 2;
    }
    const Parameters parameters = read_parameters(argv[1]);
    check_parameters(parameters);

    const long long rf = window_cycles(parameters["rf_frequency"], "rf_frequency");
    const long long second = window_cycles(parameters["second_frequency"], "second_frequency");
    const long long lo = window_cycles(parameters["lo_frequency"], "lo_frequency");
    const long long intermediate = std::llabs(rf - lo);
    const long long second_intermediate = std::llabs(second - lo);
    const long long lower_product = std::llabs(2 * rf - second - lo);
    const long long upper_product = std::llabs(2 * second - rf - lo);
    const std::vector<long long> bins = {intermediate, second_intermediate, lower_product, upper_product};
    for (size_t index = 0; index < bins.size(); ++index) {
        if (bins[index] == 0) fail("a tone or third-order product falls on 0 Hz at the IF");
        for (size_t other = 0; other < index; ++other)
            if (bins[index] == bins[other]) fail("the two tones and their products share an IF frequency");
    }

    Bench bench(parameters);

    const Record single = bench.run({{rf, emf_peak(parameters["rf_level"])}}, true);
    const double gain = decibels(bench.amplitude(single.output, intermediate) / bench.amplitude(single.pin, rf));

    const Record quiet = bench.run({}, true);
    const double lo_leak = decibels(bench.amplitude(quiet.output, lo) / std::sqrt(2.0));

    std::vector<double> poles = parameters.poles;
    std::sort(poles.begin(), poles.end());

    const double level = parameters["two_tone_level"];
    const double tone_emf = emf_peak(level);
    const Record two_tone = bench.run({{rf, tone_emf}, {second, tone_emf}}, true);
    const double lower = level + (decibels(bench.amplitude(two_tone.output, intermediate))
                                  - decibels(bench.amplitude(two_tone.output, lower_product))) / 2.0;
    const double upper = level + (decibels(bench.amplitude(two_tone.output, second_intermediate))
                                  - decibels(bench.amplitude(two_tone.output, upper_product))) / 2.0;

    print_figures({
        {"gain_db", gain},
        {"lo_leak_dbv", lo_leak},
        {"pole1_mhz", poles[0] / 1e6},
        {"pole2_mhz", poles[1] / 1e6},
        {"pole3_mhz", poles[2] / 1e6},
        {"bandwidth_mhz", bandwidth(poles, parameters["sample_rate"]) / 1e6},
        {"iip3_lower_dbm", lower},
        {"iip3_upper_dbm", upper},
        {"iip3_dbm", std::min(lower, upper)},
    });

    if (argc == 3) write_spectrum(argv[2], bench, two_tone.output);
    return 0;
}
