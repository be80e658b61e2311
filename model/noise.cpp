// Random jitter of the locked loop
#include "noise.h"

#include <algorithm>
#include <cerrno>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

#include "params.h"

namespace roavel {

namespace {

constexpr double kBoltzmann = 1.380649e-23;
constexpr int kRates[] = {14, 16, 18};

struct Line {
    int number;
    std::string key;
    std::vector<std::string> values;
};

class Reader {
public:
    explicit Reader(std::string name) : name_(std::move(name)) {}

    [[noreturn]] void fail(const Line& line, const std::string& message) const {
        throw ParamError(name_ + ":" + std::to_string(line.number) + ": " + line.key + ": " + message);
    }

    [[noreturn]] void fail(const std::string& message) const { throw ParamError(name_ + ": " + message); }

    void count(const Line& line, size_t expected) const {
        if (line.values.size() != expected)
            fail(line, "takes " + std::to_string(expected) + " values, not " + std::to_string(line.values.size()));
    }

    double number(const Line& line, size_t k) const {
        const std::string& text = line.values.at(k);
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0') fail(line, "'" + text + "' is not a number");
        if (errno == ERANGE || !std::isfinite(value)) fail(line, "'" + text + "' is not finite");
        return value;
    }

    double not_negative(const Line& line, size_t k) const {
        double value = number(line, k);
        if (value < 0) fail(line, "'" + line.values[k] + "' is negative");
        return value;
    }

    int integer(const Line& line, size_t k) const {
        double value = number(line, k);
        if (value != std::floor(value) || value < 0) fail(line, "'" + line.values[k] + "' is not a whole number");
        return int(value);
    }

    int rate(const Line& line) const {
        int divide = integer(line, 0);
        if (divide != 14 && divide != 16 && divide != 18) fail(line, "rate must be 14, 16 or 18");
        return divide;
    }

private:
    std::string name_;
};

}  // namespace

NoiseInputs parse_noise(const std::string& text, const std::string& name) {
    Reader reader(name);
    NoiseInputs in;
    std::set<std::string> seen;
    std::map<int, std::set<std::string>> rate_keys;

    // Read each keyed line
    std::istringstream stream(text);
    std::string raw;
    int number = 0;
    while (std::getline(stream, raw)) {
        ++number;
        raw = raw.substr(0, raw.find('#'));
        std::istringstream words(raw);
        Line line{number, "", {}};
        if (!(words >> line.key)) continue;
        std::string word;
        while (words >> word) line.values.push_back(word);
        if (line.values.empty()) reader.fail(line, "has no value");

        const std::string& key = line.key;
        bool scalar = key == "corner" || key == "temperature_k" || key == "reference_floor_dbc_hz" ||
                      key == "detector_jitter_s" || key == "buffer_jitter_s";
        if (scalar) {
            if (seen.count(key)) reader.fail(line, "is given twice");
            seen.insert(key);
            reader.count(line, 1);
        }
        if (key == "corner") {
            in.corner = line.values[0];
        } else if (key == "temperature_k") {
            in.temperature_k = reader.number(line, 0);
            if (in.temperature_k < 200 || in.temperature_k > 450) reader.fail(line, "lies outside 200 to 450 K");
        } else if (key == "reference_floor_dbc_hz") {
            in.reference_floor_dbc_hz = reader.number(line, 0);
            if (in.reference_floor_dbc_hz >= -100) reader.fail(line, "must lie below -100 dBc/Hz");
        } else if (key == "detector_jitter_s") {
            in.detector_jitter_s = reader.not_negative(line, 0);
        } else if (key == "buffer_jitter_s") {
            in.buffer_jitter_s = reader.not_negative(line, 0);
        } else if (key == "lock" || key == "ring_f0_hz" || key == "pump_hz" || key == "pump_a2_hz") {
            RateNoise& rate = in.rates[reader.rate(line)];
            rate.divide = reader.rate(line);
            if (rate_keys[rate.divide].count(key)) reader.fail(line, "is given twice for this rate");
            rate_keys[rate.divide].insert(key);
            if (key == "lock") {
                reader.count(line, 4);
                rate.band = reader.integer(line, 1);
                rate.code = reader.integer(line, 2);
                rate.vctrl = reader.number(line, 3);
                if (rate.band >= kBands) reader.fail(line, "band must be 0 to 15");
                if (rate.code > kMaxCode) reader.fail(line, "code must be 0 to 31");
            } else if (key == "ring_f0_hz") {
                reader.count(line, 2);
                rate.ring_f0_hz = reader.number(line, 1);
                if (rate.ring_f0_hz < 1e9 || rate.ring_f0_hz > 1e10) reader.fail(line, "lies outside 1 to 10 GHz");
            } else {
                std::vector<double>& row = key == "pump_hz" ? rate.pump_hz : rate.pump_a2_hz;
                if (line.values.size() < 3) reader.fail(line, "needs two or more values");
                for (size_t k = 1; k < line.values.size(); ++k) {
                    row.push_back(reader.number(line, k));
                    if (row.back() <= 0) reader.fail(line, "'" + line.values[k] + "' is not positive");
                    if (key == "pump_hz" && row.size() > 1 && row.back() <= row[row.size() - 2])
                        reader.fail(line, "frequencies must rise strictly");
                }
            }
        } else if (key == "ring") {
            reader.count(line, 4);
            RateNoise& rate = in.rates[reader.rate(line)];
            rate.divide = reader.rate(line);
            RingSource source{line.values[1], reader.not_negative(line, 2), reader.not_negative(line, 3)};
            for (const RingSource& other : rate.ring)
                if (other.name == source.name) reader.fail(line, "source " + source.name + " is given twice");
            rate.ring.push_back(source);
        } else if (!scalar) {
            reader.fail(line, "unknown key");
        }
    }

    // Every key, and the same ring sources at every rate
    for (const char* key : {"corner", "temperature_k", "reference_floor_dbc_hz", "detector_jitter_s", "buffer_jitter_s"})
        if (!seen.count(key)) reader.fail(std::string("missing key ") + key);
    for (int divide : kRates) {
        std::string rate = "rate " + std::to_string(divide);
        if (!in.rates.count(divide)) reader.fail(rate + " is missing");
        for (const char* key : {"lock", "ring_f0_hz", "pump_hz", "pump_a2_hz"})
            if (!rate_keys[divide].count(key)) reader.fail(rate + " has no " + key + " line");
        if (in.rates[divide].ring.empty()) reader.fail(rate + " has no ring line");
        if (in.rates[divide].pump_hz.size() != in.rates[divide].pump_a2_hz.size())
            reader.fail(rate + " has " + std::to_string(in.rates[divide].pump_a2_hz.size()) + " pump densities for " +
                        std::to_string(in.rates[divide].pump_hz.size()) + " frequencies");
    }
    auto names = [](const RateNoise& rate) {
        std::vector<std::string> out;
        for (const RingSource& source : rate.ring) out.push_back(source.name);
        return out;
    };
    for (int divide : kRates)
        if (names(in.rates[divide]) != names(in.rates[16]))
            reader.fail("rate " + std::to_string(divide) + " names other ring sources than rate 16");
    return in;
}

NoiseInputs read_noise(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw ParamError(path + ": cannot be read");
    std::stringstream text;
    text << file.rdbuf();
    return parse_noise(text.str(), path);
}

// Straight lines on log-log axes between the measured points, held flat beyond the ends
double RateNoise::pump_density(double hz) const {
    if (hz <= pump_hz.front()) return pump_a2_hz.front();
    if (hz >= pump_hz.back()) return pump_a2_hz.back();
    size_t k = 1;
    while (pump_hz[k] < hz) ++k;
    double weight = std::log(hz / pump_hz[k - 1]) / std::log(pump_hz[k] / pump_hz[k - 1]);
    return pump_a2_hz[k - 1] * std::pow(pump_a2_hz[k] / pump_a2_hz[k - 1], weight);
}

double integrate_log(const std::function<double(double)>& density, double low_hz, double high_hz,
                     int points_a_decade) {
    // Substitute f = e^u, so df = f du, and use an even number of intervals
    int intervals = std::max(2, int(std::ceil(points_a_decade * std::log10(high_hz / low_hz))));
    intervals += intervals % 2;
    double a = std::log(low_hz), h = (std::log(high_hz) - a) / intervals;
    double sum = 0;
    for (int k = 0; k <= intervals; ++k) {
        double f = std::exp(a + k * h);
        double weight = (k == 0 || k == intervals) ? 1 : (k % 2 ? 4 : 2);
        sum += weight * density(f) * f;
    }
    return sum * h / 3;
}

LoopNoise::LoopNoise(const LinearLoop& loop, double ref_hz, double pfd_reset_s, const NoiseInputs& inputs,
                     const RateNoise& rate)
    : loop_(loop), ref_hz_(ref_hz), duty_(pfd_reset_s * ref_hz), inputs_(inputs), rate_(rate) {
    for (const RingSource& source : rate.ring) names_.push_back(source.name);
    names_.insert(names_.end(), {"pump", "filter_resistor", "reference", "divider_detector", "phase_buffers"});
}

double LoopNoise::ring_free_running(double hz) const {
    // Same edge jitter at the locked clock as at the ring's measured frequency
    double scale = std::pow(clock_hz() / rate_.ring_f0_hz, 2);
    double sum = 0;
    for (const RingSource& source : rate_.ring) {
        double x = 1e6 / hz;
        sum += scale * (source.white * x * x + source.flicker * x * x * x);
    }
    return sum;
}

std::vector<double> LoopNoise::spectrum(double hz) const {
    const std::complex<double> s(0.0, 2 * M_PI * hz);
    const double n = loop_.divide;

    // Loop transfers: G open loop, 1/(1+G) to the ring, N G/(1+G) from the detector input
    std::complex<double> g = loop_.open_loop(hz);
    std::complex<double> error = 1.0 / (1.0 + g);
    double input = std::norm(n * g * error);

    // vctrl to clock phase, 2 pi Kvco / s, closed by the loop
    std::complex<double> vco = 2 * M_PI * loop_.kvco_hz_per_v / s * error;

    // Resistor noise reaches vctrl through C2 against R and C1
    double c_series = loop_.c1_f * loop_.c2_f / (loop_.c1_f + loop_.c2_f);
    std::complex<double> resistor_to_vctrl =
        loop_.c1_f / (loop_.c1_f + loop_.c2_f) / (1.0 + s * loop_.r_ohm * c_series);

    std::vector<double> out;
    double scale = std::pow(clock_hz() / rate_.ring_f0_hz, 2);
    for (const RingSource& source : rate_.ring) {
        double x = 1e6 / hz;
        out.push_back(scale * (source.white * x * x + source.flicker * x * x * x) * std::norm(error));
    }

    // Pump current noise flows only while up and dn overlap in the reset pulse
    double pump = duty_ * rate_.pump_density(hz);
    out.push_back(pump * std::norm(loop_.impedance(hz) * vco));

    out.push_back(4 * kBoltzmann * inputs_.temperature_k * loop_.r_ohm * std::norm(resistor_to_vctrl * vco));

    // Sampled white edge jitter sigma at rate fs gives S_phi = 8 pi^2 fs sigma^2 up to fs / 2
    out.push_back(2 * std::pow(10.0, inputs_.reference_floor_dbc_hz / 10) * input);
    out.push_back(8 * M_PI * M_PI * ref_hz_ * std::pow(inputs_.detector_jitter_s, 2) * input);
    out.push_back(8 * M_PI * M_PI * clock_hz() * std::pow(inputs_.buffer_jitter_s, 2));
    return out;
}

std::vector<double> LoopNoise::jitter_s(double low_hz, double high_hz) const {
    std::vector<double> out;
    for (size_t k = 0; k < names_.size(); ++k) {
        double phase = integrate_log([&](double hz) { return spectrum(hz)[k]; }, low_hz, high_hz);
        out.push_back(std::sqrt(phase) / (2 * M_PI * clock_hz()));
    }
    return out;
}

double total_s(const std::vector<double>& jitter) {
    double sum = 0;
    for (double j : jitter) sum += j * j;
    return std::sqrt(sum);
}

size_t worst_index(const std::vector<double>& values) {
    if (values.empty()) throw std::runtime_error("no value to pick the worst of");
    size_t worst = 0;
    for (size_t k = 1; k < values.size(); ++k)
        if (values[k] > values[worst]) worst = k;
    return worst;
}

}  // namespace roavel
