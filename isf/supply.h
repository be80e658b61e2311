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

// `count` pulses, one a cycle, each starting one width (period / count) later in its
// cycle than the last, so that together they tile one period.
std::vector<SupplyPulse> pulse_train(double first, double period, int count, double amplitude);

// PWL voltage source NAME from NODE to ground at `level` with the pulses on it.
std::string pulse_source(const std::string& name, const std::string& node, double level,
                         const std::vector<SupplyPulse>& pulses, double ramp);

// Each rising pin edge with its delay from the ring node's last rising edge before it.
// Throws std::invalid_argument when a delay is not within half a period.
struct EdgeDelays {
    std::vector<double> edges;
    std::vector<double> delays;
};
EdgeDelays edge_delays(const std::vector<double>& node_edges, const std::vector<double>& pin_edges);

// Median of the delays of the edges inside any of the windows (pairs of start and stop).
double baseline_delay(const EdgeDelays& measured, const std::vector<std::pair<double, double>>& windows);

// One sample of the impulse response: the pulse's centre lies tau before the next pin
// edge, whose delay moved by `shift` (s), so h = shift / area (s per V s).
struct ImpulseSample {
    double tau;
    double shift;
    double h;
};
std::vector<ImpulseSample> impulse_response(const std::vector<SupplyPulse>& pulses, const EdgeDelays& measured,
                                            double baseline);

// H(f) = sum of h(tau) exp(-i 2 pi f tau) width over the samples, in s of edge shift
// per V of a sine's amplitude. `width` is the spacing of the samples in tau.
std::complex<double> transfer(const std::vector<ImpulseSample>& samples, double width, double f_hz);

// Peak-to-peak edge movement, 2 A |H(f)|, for a sine of amplitude A (V) on the supply.
double jitter_pp(const std::vector<ImpulseSample>& samples, double width, double amplitude, double f_hz);

// Frequencies from f0 to f1 (both included), `per_decade` a decade on a log scale.
std::vector<double> log_sweep(double f0, double f1, int per_decade);

// Lasting shift of the ring node's edges: the mean offset of the edges in `after` from
// the straight line fitted to those in `before`.
double lasting_shift(const std::vector<double>& node_edges, std::pair<double, double> before,
                     std::pair<double, double> after);

// The `supply` command: runs ngspice, writes supply_impulse.csv and supply_isf.csv, and
// prints its figures. Returns the exit status.
int supply_command(const std::vector<std::string>& args);

}  // namespace roavel::isf
