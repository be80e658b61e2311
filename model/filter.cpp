// Loop filter
#include "filter.h"

#include <cmath>

namespace roavel {

namespace {

struct Matrix {
    double a, b, c, d;
};

// (e^(x h) - 1) / x, exact at x = 0
double phi(double x, double h) {
    double z = x * h;
    return std::abs(z) < 1e-12 ? h * (1 + 0.5 * z) : std::expm1(z) / x;
}

// Apply f(M) to v by Sylvester's formula; M has real distinct eigenvalues
template <class F>
void apply(const Matrix& m, F f, double v0, double v1, double& out0, double& out1) {
    double half_trace = 0.5 * (m.a + m.d);
    double det = m.a * m.d - m.b * m.c;
    double root = std::sqrt(std::max(half_trace * half_trace - det, 0.0));
    double l1 = half_trace + root, l2 = half_trace - root;
    double f1 = f(l1), f2 = f(l2);

    // f(M) = alpha I + beta M
    double beta = (f1 - f2) / (l1 - l2);
    double alpha = f1 - beta * l1;
    out0 = alpha * v0 + beta * (m.a * v0 + m.b * v1);
    out1 = alpha * v1 + beta * (m.c * v0 + m.d * v1);
}

}  // namespace

FilterState Filter::advance(const FilterState& x, double current, double dt, const Preset& preset) const {
    if (dt <= 0) return x;

    if (!preset.on) {
        // Charge integrates, the difference across R relaxes with one pole
        double ctotal = c1 + c2;
        double tau = r * c1 * c2 / ctotal;
        double charge = c1 * x.vc1 + c2 * x.vctrl + current * dt;
        double settled = current * r * c1 / ctotal;
        double across = settled + (x.vctrl - x.vc1 - settled) * std::exp(-dt / tau);
        return {(charge + c1 * across) / ctotal, (charge - c2 * across) / ctotal};
    }

    // x' = A x + b + g e^(mu t) with the preset source through hold_ohm
    double g_r = 1 / r, g_h = 1 / hold_ohm;
    Matrix a{-g_r / c2, g_r / c2, g_r / c1, -(g_r + g_h) / c1};
    double b0 = current / c2, b1 = g_h * preset.target / c1;
    double g1 = g_h * preset.offset / c1;
    double mu = -1 / preset.tau;

    FilterState out;
    apply(a, [dt](double l) { return std::exp(l * dt); }, x.vctrl, x.vc1, out.vctrl, out.vc1);

    double p0, p1;
    apply(a, [dt](double l) { return phi(l, dt); }, b0, b1, p0, p1);

    // Forced response to the decaying source: e^(mu h) integral of e^((A - mu I) u)
    Matrix shifted{a.a - mu, a.b, a.c, a.d - mu};
    double q0, q1;
    apply(shifted, [dt](double l) { return phi(l, dt); }, 0.0, g1, q0, q1);
    double decay = std::exp(mu * dt);

    out.vctrl += p0 + decay * q0;
    out.vc1 += p1 + decay * q1;
    return out;
}

}  // namespace roavel
