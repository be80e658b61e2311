// Linear loop at the lock point
#pragma once

#include <complex>

namespace roavel {

struct LinearLoop {
    double icp_a;
    double r_ohm;
    double c1_f;
    double c2_f;
    double kvco_hz_per_v;
    double divide;
    double delay_s;

    // Filter impedance seen by the pump, V/A
    std::complex<double> impedance(double hz) const;
    std::complex<double> open_loop(double hz) const;
    // Jitter transfer, normalised to 1 at low frequency
    double transfer(double hz) const;
    double bandwidth_hz() const;
    double peaking_db() const;
    double gain_hz() const { return icp_a * r_ohm * kvco_hz_per_v / divide; }
};

}  // namespace roavel
