// Phase noise formulas against closed forms
#include <cmath>

#include "cases.h"
#include "check.h"
#include "noise.h"

using namespace roavel::isf;

int main() {
    std::cout << "noise: constant ISF and white current" << std::endl;
    const double qmax = 10e-15;
    const double gamma = 0.5;
    const double s_white = 4e-24;  // A^2/Hz
    std::vector<IsfPoint> g;
    std::vector<CurrentNoise> noise;
    for (int k = 0; k < 16; ++k) {
        double x = 2 * M_PI * k / 16;
        g.push_back({x, gamma / qmax});
        noise.push_back({x, s_white, 0});
    }
    auto pn = node_phase_noise(g, noise);
    double f = 1e6;
    double closed = std::pow(gamma / qmax, 2) * s_white / std::pow(2 * M_PI * f, 2);
    check_near(10 * std::log10(pn.at(f)), 10 * std::log10(closed), 1e-6, "S_phi = (Gamma / qmax)^2 S_i / (2 pi f)^2 at 1 MHz, in dB");
    check_near(pn.dbc_hz(f), 10 * std::log10(closed / 2), 1e-6, "L = S_phi / 2 in dBc/Hz");
    check_near(pn.at(1e7), closed / 100, 1e-6, "20 dB a decade");
    check(pn.flicker == 0, "no flicker from white current");

    std::cout << "noise: flicker through Gamma_dc only" << std::endl;
    std::vector<IsfPoint> odd;
    std::vector<CurrentNoise> flicker;
    for (int k = 0; k < 32; ++k) {
        double x = 2 * M_PI * k / 32;
        odd.push_back({x, (0.2 + std::cos(x)) / qmax});
        flicker.push_back({x, 0, 1e-22});
    }
    auto up = node_phase_noise(odd, flicker);
    double closed_flicker = std::pow(0.2 / qmax, 2) * 1e-22 / std::pow(2 * M_PI * 1e6, 2);
    check_near(up.flicker, closed_flicker, 0.01, "S_phi = (Gamma_dc / qmax)^2 S_flicker / (2 pi f)^2");
    check_near(up.at(1e5), 1000 * closed_flicker, 0.01, "30 dB a decade");

    std::cout << "noise: noise only where the ISF is zero gives none" << std::endl;
    std::vector<IsfPoint> pulse;
    std::vector<CurrentNoise> elsewhere;
    for (int k = 0; k < 16; ++k) {
        double x = 2 * M_PI * k / 16;
        pulse.push_back({x, k < 8 ? 1 / qmax : 0});
        elsewhere.push_back({x, k >= 9 && k <= 14 ? s_white : 0, 0});
    }
    check(node_phase_noise(pulse, elsewhere).white < 1e-6 * closed, "no overlap, no phase noise");

    std::cout << "noise: white and flicker parts of a spectrum" << std::endl;
    std::vector<double> freqs{1e5, 1e6, 1e7, 1e8, 1e9};
    std::vector<double> spectrum;
    for (double fq : freqs) spectrum.push_back(2e-24 + 3e-24 * 1e6 / fq);
    auto fit = fit_current_noise(0.3, freqs, spectrum);
    check_near(fit.white, 2e-24, 1e-6, "white part");
    check_near(fit.flicker_1mhz, 3e-24, 1e-6, "flicker part at 1 MHz");
    check(throws_with([] { fit_current_noise(0, {1e6}, {1e-24}); }, "two or more"), "one frequency is refused");
    check(throws_with([] { fit_current_noise(0, {1e6, 1e7}, {1e-24, NAN}); }, "not positive"), "a NaN spectrum is refused");
    return finish("test_noise");
}
