// Supply impulse response of a clock buffer
#pragma once

#include <complex>
#include <string>
#include <vector>

namespace roavel::isf {

// A trapezoidal pulse on a supply. Its width is taken at half height, so its area is
// amplitude x width whatever its ramps.
struct SupplyPulse {
    double start;
    double width;
    double amplitude;

    double centre() const { return start + width / 2; }
    double area() const { return amplitude * width; }
};

// `count` pairs of pulses, +amplitude in one cycle and -amplitude two cycles later, each
// pair one width (period / count) later in its cycle than the last, so that the pairs tile
// one period. A pair takes four cycles, so the two edges after each pulse see no other.
std::vector<SupplyPulse> pulse_pairs(double first, double period, int count, double amplitude);

// PWL voltage source NAME from NODE to ground at `level` with the pulses on it.
std::string pulse_source(const std::string& name, const std::string& node, double level,
                         const std::vector<SupplyPulse>& pulses, double ramp);

// Crossing times refined by a cubic through the two samples either side of each linear
// crossing, for edges that a few samples resolve.
std::vector<double> refined_crossings(const std::vector<double>& t, const std::vector<double>& v, double level,
                                      bool rising, double from);

// Each rising pin edge with its delay from the ring node's last rising edge before it.
// Throws std::invalid_argument when a delay is not within half a period.
struct EdgeDelays {
    std::vector<double> edges;
    std::vector<double> delays;
};
EdgeDelays edge_delays(const std::vector<double>& node_edges, const std::vector<double>& pin_edges);

// One sample of the impulse response: a pair's centre lies tau before a pin edge, whose
// delays after the + and - pulses differ by 2 shift, and h = shift / area (s per V s).
// Each pair gives two samples, for the first and the second edge after its start; a pulse
// that starts before an edge's crossing can move it, so tau runs from -width / 2.
struct ImpulseSample {
    double tau;
    double shift;
    double h;
};
std::vector<ImpulseSample> impulse_response(const std::vector<SupplyPulse>& pulses, const EdgeDelays& measured);

// H(f) = sum of h(tau) exp(-i 2 pi f tau) width over the samples, in s of edge shift
// per V of a sine's amplitude. `width` is the spacing of the samples in tau.
std::complex<double> transfer(const std::vector<ImpulseSample>& samples, double width, double f_hz);

// Peak-to-peak edge movement, 2 A |H(f)|, for a sine of amplitude A (V) on the supply.
double jitter_pp(const std::vector<ImpulseSample>& samples, double width, double amplitude, double f_hz);

// Frequencies from f0 to f1 (both included), `per_decade` a decade on a log scale.
std::vector<double> log_sweep(double f0, double f1, int per_decade);

// Mean lasting shift of the ring's own edges per pulse area (s per V s), from the fitted
// shift of each pulse: half the difference of + and - pulses, over their area.
double ring_sensitivity(const std::vector<SupplyPulse>& pulses, const std::vector<double>& shifts);

}  // namespace roavel::isf
