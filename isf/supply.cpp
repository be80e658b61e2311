// Supply impulse response of a clock buffer
#include "supply.h"

#include <algorithm>
#include <cstdio>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "cli.h"
#include "edges.h"
#include "ngspice.h"
#include "oscillator.h"
#include "shifts.h"

namespace roavel::isf {

namespace {

constexpr double pi = 3.14159265358979323846;

double median(std::vector<double> values) {
    if (values.empty()) throw std::invalid_argument("median of no values");
    std::sort(values.begin(), values.end());
    std::size_t n = values.size();
    return n % 2 ? values[n / 2] : 0.5 * (values[n / 2 - 1] + values[n / 2]);
}

}  // namespace

std::vector<SupplyPulse> pulse_pairs(double first, double period, int count, double amplitude) {
    if (count < 3 || !(period > 0) || !std::isfinite(first) || !std::isfinite(amplitude) || amplitude == 0)
        throw std::invalid_argument("pulse pairs need three or more pairs, a period and an amplitude");
    double width = period / count;
    std::vector<SupplyPulse> pulses;
    for (int j = 0; j < count; ++j) {
        double start = first + j * (4 * period + width);
        pulses.push_back({start, width, amplitude});
        pulses.push_back({start + 2 * period, width, -amplitude});
    }
    return pulses;
}

std::string pulse_source(const std::string& name, const std::string& node, double level,
                         const std::vector<SupplyPulse>& pulses, double ramp) {
    std::ostringstream out;
    out << std::setprecision(10);
    out << name << " " << node << " 0 pwl(\n+ 0 " << level << "\n";
    double last = 0;
    for (const auto& p : pulses) {
        if (!(ramp > 0) || ramp >= p.width || p.start - ramp / 2 <= last)
            throw std::invalid_argument("pulses overlap or their ramps do not fit their width");
        double t0 = p.start - ramp / 2;
        double t1 = p.start + ramp / 2;
        double t2 = p.start + p.width - ramp / 2;
        double t3 = p.start + p.width + ramp / 2;
        out << "+ " << t0 << " " << level << " " << t1 << " " << level + p.amplitude << " " << t2 << " "
            << level + p.amplitude << " " << t3 << " " << level << "\n";
        last = t3;
    }
    out << "+ )\n";
    return out.str();
}

std::vector<double> refined_crossings(const std::vector<double>& t, const std::vector<double>& v, double level,
                                      bool rising, double from) {
    auto linear = crossings(t, v, level, rising ? Edge::rising : Edge::falling, from);
    std::vector<double> out;
    for (double x : linear) {
        std::size_t k = std::upper_bound(t.begin(), t.end(), x) - t.begin();
        if (k < 2 || k + 1 >= t.size()) {
            out.push_back(x);
            continue;
        }

        // Newton steps on the Lagrange cubic through samples k-2 .. k+1
        auto cubic = [&](double y, double* slope) {
            double value = 0, derivative = 0;
            for (std::size_t i = k - 2; i <= k + 1; ++i) {
                double term = v[i] - level, dterm = 0;
                for (std::size_t j = k - 2; j <= k + 1; ++j) {
                    if (j == i) continue;
                    double scale = t[i] - t[j];
                    dterm = (dterm * (y - t[j]) + term) / scale;
                    term *= (y - t[j]) / scale;
                }
                value += term;
                derivative += dterm;
            }
            *slope = derivative;
            return value;
        };
        double y = x;
        for (int step = 0; step < 8; ++step) {
            double slope = 0;
            double value = cubic(y, &slope);
            if (!(std::abs(slope) > 0)) break;
            y -= value / slope;
        }
        out.push_back(y > t[k - 1] && y < t[k] ? y : x);
    }
    return out;
}

EdgeDelays edge_delays(const std::vector<double>& node_edges, const std::vector<double>& pin_edges) {
    if (node_edges.size() < 2 || pin_edges.empty()) throw std::invalid_argument("too few edges for delays");
    std::vector<double> periods;
    for (std::size_t k = 1; k < node_edges.size(); ++k) periods.push_back(node_edges[k] - node_edges[k - 1]);
    double period = median(periods);
    EdgeDelays out;
    for (double t : pin_edges) {
        auto it = std::upper_bound(node_edges.begin(), node_edges.end(), t);
        if (it == node_edges.begin()) continue;
        double delay = t - *(it - 1);
        if (!(delay > 0 && delay < period / 2))
            throw std::invalid_argument("pin edge at " + std::to_string(t) + " s is not within half a period of the "
                                        "ring node's edge before it");
        out.edges.push_back(t);
        out.delays.push_back(delay);
    }
    return out;
}

std::vector<ImpulseSample> impulse_response(const std::vector<SupplyPulse>& pulses, const EdgeDelays& measured) {
    if (pulses.size() < 6 || pulses.size() % 2) throw std::invalid_argument("impulse response needs pulse pairs");
    for (double d : measured.delays)
        if (!std::isfinite(d)) throw std::invalid_argument("non-finite delays");

    // Delays of the first and second pin edges after a pulse's start
    auto after = [&](const SupplyPulse& p, std::size_t* index) {
        auto it = std::upper_bound(measured.edges.begin(), measured.edges.end(), p.start);
        *index = it - measured.edges.begin();
        if (*index + 1 >= measured.edges.size()) throw std::invalid_argument("no two pin edges after a pulse");
    };
    std::vector<ImpulseSample> samples;
    for (std::size_t k = 0; k < pulses.size(); k += 2) {
        const auto& up = pulses[k];
        const auto& down = pulses[k + 1];
        if (!(up.amplitude > 0) || down.amplitude != -up.amplitude || down.width != up.width)
            throw std::invalid_argument("pulses must come in + and - pairs of one width");
        std::size_t i = 0, j = 0;
        after(up, &i);
        after(down, &j);
        for (std::size_t n = 0; n < 2; ++n) {
            double tau = measured.edges[i + n] - up.centre();
            double tau_down = measured.edges[j + n] - down.centre();
            if (std::abs(tau - tau_down) > up.width / 2)
                throw std::invalid_argument("the pulses of a pair fall at different places in the cycle");
            double shift = 0.5 * (measured.delays[i + n] - measured.delays[j + n]);
            samples.push_back({tau, shift, shift / up.area()});
        }
    }
    std::sort(samples.begin(), samples.end(), [](const auto& x, const auto& y) { return x.tau < y.tau; });
    return samples;
}

std::complex<double> transfer(const std::vector<ImpulseSample>& samples, double width, double f_hz) {
    if (samples.size() < 3 || !(width > 0)) throw std::invalid_argument("transfer needs three samples and a width");
    std::complex<double> sum = 0;
    for (const auto& s : samples) {
        if (!std::isfinite(s.h) || !std::isfinite(s.tau)) throw std::invalid_argument("non-finite impulse sample");
        sum += s.h * width * std::polar(1.0, -2 * pi * f_hz * s.tau);
    }
    return sum;
}

double jitter_pp(const std::vector<ImpulseSample>& samples, double width, double amplitude, double f_hz) {
    return 2 * std::abs(amplitude) * std::abs(transfer(samples, width, f_hz));
}

std::vector<double> log_sweep(double f0, double f1, int per_decade) {
    if (!(f0 > 0) || !(f1 > f0) || per_decade < 1) throw std::invalid_argument("bad frequency sweep");
    int steps = static_cast<int>(std::ceil(std::log10(f1 / f0) * per_decade - 1e-9));
    std::vector<double> out;
    for (int k = 0; k <= steps; ++k) out.push_back(f0 * std::pow(f1 / f0, double(k) / steps));
    return out;
}

double ring_sensitivity(const std::vector<SupplyPulse>& pulses, const std::vector<double>& shifts) {
    if (pulses.size() != shifts.size() || pulses.size() < 6) throw std::invalid_argument("one shift for each pulse");
    double sum = 0;
    for (std::size_t k = 0; k < pulses.size(); ++k) {
        if (!std::isfinite(shifts[k])) throw std::invalid_argument("non-finite ring shift");
        sum += shifts[k] / pulses[k].area();
    }
    return sum / pulses.size();
}

// Command

namespace {

int supply_run(const Options& options) {
    options.only({"band", "vctrl", "frequency", "level", "pairs", "amplitude", "ripple", "tones", "sweep", "settle"});
    if (options.header.empty() || options.netlists.empty() || options.work.empty())
        throw std::runtime_error("supply needs --header, --netlist and --work");
    int band = options.integer("band", -1);
    double vctrl = options.number("vctrl");
    double frequency = options.number("frequency");
    double level = options.number("level");
    int pairs = options.integer("pairs", 20);
    double amplitude = options.number("amplitude", 10e-3);
    double ripple = options.number("ripple", 10e-3);
    double settle = options.number("settle", 2e-9);
    if (!(frequency > 0) || !(level > 0)) throw std::runtime_error("--frequency and --level must be positive");
    if (pairs < 10 || pairs > 25) throw std::runtime_error("--pairs must be 10 to 25, 20 to 50 pulses in the transient");
    if (!(amplitude > 0) || amplitude > 0.05 * level) throw std::runtime_error("--amplitude must be positive and within 5 % of the supply");
    auto list = [&](const std::string& name, const std::string& fallback) {
        std::vector<double> out;
        std::stringstream in(options.text(name, fallback));
        std::string item;
        while (std::getline(in, item, ',')) {
            std::size_t used = 0;
            double value = std::stod(item, &used);
            if (used != item.size() || !(value > 0)) throw std::runtime_error("--" + name + " needs positive numbers");
            out.push_back(value);
        }
        return out;
    };
    auto tones = list("tones", "1e7,1e8,1e9");
    auto sweep_range = list("sweep", "1e7,1e9");
    if (sweep_range.size() != 2) throw std::runtime_error("--sweep takes LOW,HIGH");

    // Place the pulse pairs after the start-up and a quiet stretch
    const double period = 1 / frequency;
    const double step = period / 200;
    const double first = settle + 4 * period;
    auto pulses = pulse_pairs(first, period, pairs, amplitude);
    const double width = pulses[0].width;
    const double stop = pulses.back().start + 5 * period;
    const double ramp = std::min(width / 4, step);

    // Run the ring with the pulses on the buffers' supply and their loads
    std::filesystem::path work(options.work);
    auto includes = include_lines(options.header, options.netlists);
    double cpu = 0;
    OscillatorDeck deck;
    deck.band = band;
    deck.vctrl = vctrl;
    deck.lane_supply = "vddlp";
    char level_text[40];
    std::snprintf(level_text, sizeof level_text, "%.9g", level);
    deck.lane_level = level_text;
    deck.extra = {pulse_source("vvddlp", "vddlp", level, pulses, ramp)};
    deck.initial = start_lines(operating_point(work, includes, band, vctrl, &cpu), vctrl);
    deck.control = {"wrdata supply.txt v(p0) v(ck0)"};
    deck.tstop = stop;
    deck.tmax = step;
    auto run = run_deck(work, "supply", oscillator_deck("Roavel supply pulses on the lane supply", includes, deck),
                        {"supply.txt"});
    cpu += run.cpu_s;
    auto table = read_wrdata(work / "supply.txt", 3, 100);
    const auto& t = table.columns[0];
    const auto& node = table.columns[1];
    const auto& pin = table.columns[2];

    // Cross the ring node at the middle of its swing and the pin at half the supply
    double low = 1e300, high = -1e300;
    for (std::size_t k = 0; k < t.size(); ++k)
        if (t[k] >= settle && t[k] < first) low = std::min(low, node[k]), high = std::max(high, node[k]);
    if (!(high - low > 0.2)) throw SimError("supply: the ring node does not swing before the pulses");
    double middle = 0.5 * (low + high);
    auto rising = refined_crossings(t, node, middle, true, settle);
    auto falling = refined_crossings(t, node, middle, false, settle);
    auto measured = edge_delays(rising, refined_crossings(t, pin, level / 2, true, settle));
    auto samples = impulse_response(pulses, measured);

    // Lasting shift of the ring's own edges, from its rising and falling edges
    std::vector<Kick> kicks;
    for (const auto& p : pulses) kicks.push_back({p.start, p.width + ramp});
    auto fit = fit_shifts({rising, falling}, kicks);
    double ring = ring_sensitivity(pulses, fit.shifts);

    // Write the impulse response
    std::ofstream impulse(work / "supply_impulse.csv");
    impulse << std::setprecision(10) << "tau_s,shift_s,h_s_per_vs,width_s\n";
    for (const auto& x : samples) impulse << x.tau << "," << x.shift << "," << x.h << "," << width << "\n";
    if (!impulse) throw SimError("cannot write supply_impulse.csv");

    // Predict the jitter over the sweep and at the tones
    auto every = log_sweep(sweep_range[0], sweep_range[1], 30);
    every.insert(every.end(), tones.begin(), tones.end());
    std::sort(every.begin(), every.end());
    std::ofstream isf(work / "supply_isf.csv");
    isf << std::setprecision(10) << "f_hz,h_abs_s_per_v,h_phase_rad,pp_s,ring_pp_s\n";
    double worst = 0, worst_at = 0;
    for (double f : every) {
        auto h = transfer(samples, width, f);
        double pp = jitter_pp(samples, width, ripple, f);
        double ring_pp = 2 * ripple * std::abs(ring) / (2 * pi * f);
        isf << f << "," << std::abs(h) << "," << std::arg(h) << "," << pp << "," << ring_pp << "\n";
        if (f >= sweep_range[0] && f <= sweep_range[1] && pp > worst) worst = pp, worst_at = f;
    }
    if (!isf) throw SimError("cannot write supply_isf.csv");

    // Print the figures
    std::ostringstream about;
    about << "ISF of " << pairs << " pulse pairs of +-" << amplitude * 1e3 << " mV, " << width * 1e12
          << " ps, pin against ring node, " << ripple * 1e3 << " mV peak";
    std::cout << "supply: ring edges fitted with " << fit.residual_rms * 1e15 << " fs rms residual over "
              << fit.edges_used << " edges" << std::endl;
    for (double f : tones)
        print_estimate("pp_" + std::to_string(std::llround(f / 1e6)) + "mhz_ps", jitter_pp(samples, width, ripple, f) * 1e12,
                       about.str());
    print_estimate("worst_pp_ps", worst * 1e12, about.str() + ", worst of the log sweep");
    print_estimate("worst_at_hz", worst_at, about.str());
    print_estimate("dc_ps_per_mv", std::abs(transfer(samples, width, 0)) * 1e9, about.str());
    print_estimate("ring_shift_s_per_vs", ring, "lasting shift of the ring's own edges over pulse area");
    print_estimate("ring_pp_" + std::to_string(std::llround(sweep_range[0] / 1e6)) + "mhz_ps",
                   2 * ripple * std::abs(ring) / (2 * pi * sweep_range[0]) * 1e12,
                   "the ring's own edges, open loop, from the lasting shift");
    std::printf("cpu_s = %.1f\n", cpu);
    return 0;
}

const bool registered = register_command(
    {"supply", "supply --band B --vctrl V --frequency HZ --level V [--pairs 20 --amplitude V --ripple V "
               "--tones F,F,F --sweep LOW,HIGH --settle S]",
     supply_run});

}  // namespace

}  // namespace roavel::isf
