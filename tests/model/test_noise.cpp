// Random jitter against closed forms
#include <cmath>
#include <fstream>
#include <sstream>
#include <sys/wait.h>

#include "check.h"
#include "noise.h"
#include "params.h"

using namespace roavel;

namespace {

const std::string kCases = "tests/cases/";
const std::string kProgram = "build/model/roavel_model";
constexpr double kBoltzmann = 1.380649e-23;
constexpr double kLow = 100e3, kHigh = 125e6;

std::string case_text(const std::string& name) {
    std::ifstream file(kCases + name);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

// With C1 of 1 F, no C2 and no delay, Z is R and G = Icp Kvco R / (N s), so |1/(1+G)|^2 = f^2 / (f^2 + fc^2)
LinearLoop first_order(double corner_hz) {
    double icp = 64e-6, kvco = 1.6e9, n = 16;
    double r = 2 * M_PI * corner_hz * n / (icp * kvco);
    return {icp, r, 1.0, 0.0, kvco, n, 0.0};
}

// One rate with every source silent but those set
NoiseInputs silent() {
    NoiseInputs in;
    in.corner = "tt";
    in.temperature_k = 300;
    in.reference_floor_dbc_hz = -400;
    RateNoise rate;
    rate.divide = 16;
    rate.pump_hz = {1e3, 1e9};
    rate.pump_a2_hz = {1e-40, 1e-40};
    rate.ring_f0_hz = 4e9;
    rate.ring = {{"ring_devices", 0, 0}};
    in.rates[16] = rate;
    return in;
}

double arctan_span(double corner) { return std::atan(kHigh / corner) - std::atan(kLow / corner); }

size_t index_of(const LoopNoise& noise, const std::string& name) {
    for (size_t k = 0; k < noise.sources().size(); ++k)
        if (noise.sources()[k] == name) return k;
    throw std::runtime_error("no source " + name);
}

double phase_power(const LoopNoise& noise, const std::string& name) {
    double j = noise.jitter_s(kLow, kHigh)[index_of(noise, name)];
    return std::pow(j * 2 * M_PI * noise.clock_hz(), 2);
}

int exit_code(const std::string& arguments, std::string* output = nullptr) {
    std::string path = "build/model/test_noise_output.txt";
    int status = std::system((kProgram + " " + arguments + " >" + path + " 2>&1").c_str());
    if (output) {
        std::ifstream file(path);
        std::stringstream text;
        text << file.rdbuf();
        *output = text.str();
    }
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

}  // namespace

int main() {
    const double fc = 2e6;
    const double duty_reset = 100e-12, ref = 250e6;

    std::cout << "noise: the integral of known densities" << std::endl;
    check_near(integrate_log([](double f) { return 1 / f; }, 1e5, 1e8), std::log(1e3), 1e-9, "1/f over three decades");
    check_near(integrate_log([](double) { return 3.0; }, 1e5, 125e6), 3 * (125e6 - 1e5), 1e-9, "flat density");

    std::cout << "noise: white ring noise through a first-order high-pass" << std::endl;
    {
        NoiseInputs in = silent();
        in.rates[16].ring[0].white = 2e-10;
        LoopNoise noise(first_order(fc), ref, duty_reset, in, in.rates[16]);
        double expected = 2e-10 * 1e12 / fc * arctan_span(fc);
        check_near(phase_power(noise, "ring_devices"), expected, 1e-6, "ring phase power, rad^2");
        LoopNoise wider(first_order(2 * fc), ref, duty_reset, in, in.rates[16]);
        check(phase_power(wider, "ring_devices") < 0.6 * expected, "twice the corner passes about half the power");
    }

    std::cout << "noise: flicker ring noise through the same high-pass" << std::endl;
    {
        NoiseInputs in = silent();
        in.rates[16].ring[0].flicker = 5e-11;
        LoopNoise noise(first_order(fc), ref, duty_reset, in, in.rates[16]);
        auto primitive = [&](double f) { return std::log(f) - 0.5 * std::log(f * f + fc * fc); };
        double expected = 5e-11 * 1e18 / (fc * fc) * (primitive(kHigh) - primitive(kLow));
        check_near(phase_power(noise, "ring_devices"), expected, 1e-6, "flicker phase power, rad^2");
    }

    std::cout << "noise: a ring measured at half the clock counts four times the phase power" << std::endl;
    {
        NoiseInputs in = silent();
        in.rates[16].ring[0].white = 2e-10;
        LoopNoise at_clock(first_order(fc), ref, duty_reset, in, in.rates[16]);
        in.rates[16].ring_f0_hz = 2e9;
        LoopNoise at_half(first_order(fc), ref, duty_reset, in, in.rates[16]);
        check_near(phase_power(at_half, "ring_devices") / phase_power(at_clock, "ring_devices"), 4.0, 1e-9,
                   "power ratio");
    }

    std::cout << "noise: the reference floor is multiplied by N^2 in band" << std::endl;
    {
        NoiseInputs in = silent();
        in.reference_floor_dbc_hz = -150;
        for (double n : {14.0, 18.0}) {
            LinearLoop loop{64e-6, 7000, 30e-12, 0.75e-12, 1.6e9, n, 100e-12};
            LoopNoise noise(loop, ref, duty_reset, in, in.rates[16]);
            double s = noise.spectrum(1e4)[index_of(noise, "reference")];
            check_near(s, 2e-15 * n * n, 1e-3, "N = " + std::to_string(int(n)) + " at 10 kHz");
            check(noise.spectrum(1e9)[index_of(noise, "reference")] < 1e-3 * s, "filtered at 1 GHz");
        }
        LoopNoise noise(first_order(fc), ref, duty_reset, in, in.rates[16]);
        check_near(phase_power(noise, "reference"), 2e-15 * 256 * fc * arctan_span(fc), 1e-6,
                   "through a first-order low-pass, rad^2");
    }

    std::cout << "noise: pump noise is referred through Icp / 2 pi and the reset pulse's share" << std::endl;
    {
        NoiseInputs in = silent();
        in.rates[16].pump_hz = {1e3, 1e9};
        in.rates[16].pump_a2_hz = {4e-23, 4e-23};
        LinearLoop loop{64e-6, 7000, 30e-12, 0.75e-12, 1.6e9, 16, 100e-12};
        LoopNoise noise(loop, ref, duty_reset, in, in.rates[16]);
        double expected = 4e-23 * (duty_reset * ref) * std::pow(2 * M_PI * 16 / 64e-6, 2);
        check_near(noise.spectrum(1e4)[index_of(noise, "pump")], expected, 1e-3, "in band at 10 kHz");
        LoopNoise longer(loop, ref, 2 * duty_reset, in, in.rates[16]);
        check_near(longer.spectrum(1e4)[index_of(longer, "pump")], 2 * expected, 1e-3,
                   "twice the reset pulse, twice the power");
        in.rates[16].pump_a2_hz = {4e-23 * 1e3, 4e-23 * 1e-3};
        LoopNoise flicker(loop, ref, duty_reset, in, in.rates[16]);
        check_near(flicker.spectrum(1e4)[index_of(flicker, "pump")], 100 * expected, 1e-3,
                   "flicker at 10 kHz, 100 times its 1 MHz level");
    }

    std::cout << "noise: the filter resistor through a first-order loop" << std::endl;
    {
        NoiseInputs in = silent();
        LinearLoop loop = first_order(fc);
        LoopNoise noise(loop, ref, duty_reset, in, in.rates[16]);
        double expected = 4 * kBoltzmann * 300 * loop.r_ohm * std::pow(loop.kvco_hz_per_v, 2) / fc * arctan_span(fc);
        check_near(phase_power(noise, "filter_resistor"), expected, 1e-6, "4kTR Kvco^2 / (f^2 + fc^2), rad^2");
    }

    std::cout << "noise: detector and buffer edge jitter as sampled white noise" << std::endl;
    {
        NoiseInputs in = silent();
        in.detector_jitter_s = 100e-15;
        in.buffer_jitter_s = 50e-15;
        LinearLoop loop{64e-6, 7000, 30e-12, 0.75e-12, 1.6e9, 16, 100e-12};
        LoopNoise noise(loop, ref, duty_reset, in, in.rates[16]);
        check_near(noise.spectrum(1e4)[index_of(noise, "divider_detector")],
                   8 * M_PI * M_PI * ref * 1e-26 * 256, 1e-3, "detector in band, N^2 8 pi^2 fref sigma^2");
        double buffer = noise.jitter_s(kLow, kHigh)[index_of(noise, "phase_buffers")];
        check_near(buffer, std::sqrt(2 * 2.5e-27 * (kHigh - kLow) / 4e9), 1e-6,
                   "buffers unfiltered, sigma sqrt(2 B / fclock)");
    }

    std::cout << "noise: the worst of unequal values in both orders" << std::endl;
    check(worst_index({1.0, 3.0, 2.0}) == 1, "middle");
    check(worst_index({3.0, 1.0, 2.0}) == 0, "first");
    check(worst_index({1.0, 2.0, 3.0}) == 2, "last");
    check(std::abs(total_s({3e-12, 4e-12}) - 5e-12) < 1e-18, "root sum of squares");

    std::cout << "noise: the nominal set reads, and bad sets are refused with the line named" << std::endl;
    NoiseInputs nominal = parse_noise(case_text("noise_nominal.txt"), "nominal");
    check(nominal.rates.size() == 3 && nominal.rates[16].ring.size() == 2, "three rates of two ring sources");
    check(nominal.rates[18].band == 14 && nominal.rates[18].code == 15, "lock point of N = 18");
    const RateNoise& pump = nominal.rates[16];
    check_near(pump.pump_density(std::sqrt(1e4 * 1e5)), std::sqrt(2.1e-22 * 3e-23), 1e-9,
               "pump density halfway between two points on log axes");
    check_near(pump.pump_density(1e3), 2.1e-22, 1e-12, "held below the first point");
    check_near(pump.pump_density(1e10), 2e-23, 1e-12, "held above the last point");
    auto refused = [](const std::string& text, const std::string& expected, const std::string& label) {
        try {
            parse_noise(text, "case");
            check(false, label + ": accepted");
        } catch (const ParamError& error) {
            std::string message = error.what();
            check(message.find(expected) != std::string::npos, label + ": " + message);
        }
    };
    refused(case_text("noise_bad_missing_rate_key.txt"), "rate 18 has no pump_hz line", "missing pump frequencies");
    refused(case_text("noise_bad_unknown_key.txt"), ":26: ring_gain: unknown key", "unknown key");
    refused(case_text("noise_bad_number.txt"), "buffer_jitter_s: '50fs' is not a number", "unit in a number");
    std::string text = case_text("noise_nominal.txt");
    refused(text + "ring 16 legs_bias 1e-11 1e-11\n", "source legs_bias is given twice", "ring source repeated");
    refused(text + "pump_hz 12 1e4 1e5\n", "rate must be 14, 16 or 18", "rate of 12");
    std::string negative = text;
    negative.replace(negative.find("pump_a2_hz 16 2.1e-22"), 21, "pump_a2_hz 16 -2.1e-22");
    refused(negative, "'-2.1e-22' is not positive", "negative pump noise");
    std::string short_row = text;
    short_row.replace(short_row.find("pump_a2_hz 16 2.1e-22 "), 22, "pump_a2_hz 16 ");
    refused(short_row, "rate 16 has 5 pump densities for 6 frequencies", "pump row one short");
    std::string falling = text;
    falling.replace(falling.find("pump_hz 16 1e4 1e5"), 18, "pump_hz 16 1e5 1e4");
    refused(falling, "frequencies must rise strictly", "pump frequencies out of order");
    refused(text.substr(0, text.find("reference_floor")) + text.substr(text.find("detector_jitter")),
            "missing key reference_floor_dbc_hz", "missing floor");

    std::cout << "noise: the program reports jitter, and exits 2 on a wrong or missing noise file" << std::endl;
    std::string params = "--params " + kCases + "model_nominal.txt";
    std::string output;
    check(exit_code("report " + params + " --noise " + kCases + "noise_nominal.txt --phase-noise-csv "
                    "build/model/test_phase_noise.csv", &output) == 0, "the nominal noise set exits 0");
    check(output.find("rj_rms_ps = ") != std::string::npos && output.find("estimate") != std::string::npos,
          "it prints rj_rms_ps as an estimate");
    check(exit_code("report " + params, &output) == 0 && output.find("rj_rms_ps") == std::string::npos,
          "without --noise the report has no jitter");
    for (const std::string name : {"noise_bad_missing_rate_key", "noise_bad_unknown_key", "noise_bad_number"})
        check(exit_code("report " + params + " --noise " + kCases + name + ".txt") == 2, name + " exits 2");
    check(exit_code("report " + params + " --noise " + kCases + "noise_bad_lock.txt", &output) == 2 &&
              output.find("model locks at band 8, code 14") != std::string::npos,
          "a noise set of another lock point exits 2 and says so");
    check(exit_code("report " + params + " --noise " + kCases + "no_such_noise.txt", &output) == 2 &&
              output.find("cannot be read") != std::string::npos,
          "a missing noise file exits 2 and says so");
    check(exit_code("report " + params + " --phase-noise-csv build/model/x.csv") == 2, "a CSV without noise exits 2");

    return finish("test_noise");
}
