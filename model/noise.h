// Random jitter of the locked loop
#pragma once

#include <cmath>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "linear.h"

namespace roavel {

constexpr double kJitterLowHz = 100e3;
constexpr double kJitterHighHz = 125e6;

// Free-running ring phase noise of one source, S_phi(f) = white (1 MHz / f)^2 + flicker (1 MHz / f)^3
struct RingSource {
    std::string name;
    double white = 0;    // rad^2/Hz at 1 MHz
    double flicker = 0;  // rad^2/Hz at 1 MHz
};

// Noise inputs of one rate, measured at the model's lock point
struct RateNoise {
    int divide = 0;
    int band = -1;
    int code = -1;
    double vctrl = 0;
    double ring_f0_hz = 0;
    std::vector<RingSource> ring;
    // Pump output current noise with up and dn both on, A^2/Hz at rising frequencies
    std::vector<double> pump_hz;
    std::vector<double> pump_a2_hz;

    double pump_density(double hz) const;
};

struct NoiseInputs {
    std::string corner;
    double temperature_k = 0;
    double reference_floor_dbc_hz = 0;
    double detector_jitter_s = 0;  // rms per reference edge, referred to the detector input
    double buffer_jitter_s = 0;    // rms per clock edge, added after the loop
    std::map<int, RateNoise> rates;
};

NoiseInputs read_noise(const std::string& path);
NoiseInputs parse_noise(const std::string& text, const std::string& name);

// Simpson's rule on a logarithmic grid
double integrate_log(const std::function<double(double)>& density, double low_hz, double high_hz,
                     int points_a_decade = 400);

// Phase noise of each source at the clock output, one-sided rad^2/Hz
class LoopNoise {
public:
    LoopNoise(const LinearLoop& loop, double ref_hz, double pfd_reset_s, const NoiseInputs& inputs,
              const RateNoise& rate);

    const std::vector<std::string>& sources() const { return names_; }
    double clock_hz() const { return loop_.divide * ref_hz_; }
    std::vector<double> spectrum(double hz) const;
    double ring_free_running(double hz) const;

    // rms jitter of each source over the band, seconds
    std::vector<double> jitter_s(double low_hz = kJitterLowHz, double high_hz = kJitterHighHz) const;

private:
    LinearLoop loop_;
    double ref_hz_;
    double duty_;
    NoiseInputs inputs_;
    RateNoise rate_;
    std::vector<std::string> names_;
};

// Root sum of squares of the sources
double total_s(const std::vector<double>& jitter);

// Index of the largest value; the first of equal ones
size_t worst_index(const std::vector<double>& values);

// Phase noise in dBc/Hz from a one-sided S_phi
inline double dbc_hz(double s_phi) { return 10 * std::log10(0.5 * s_phi); }

}  // namespace roavel
