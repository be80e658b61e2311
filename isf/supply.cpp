// Supply impulse response of a clock buffer
#include "supply.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "edges.h"
#include "ngspice.h"

namespace roavel::isf {

namespace {

constexpr double pi = 3.14159265358979323846;

bool finite_all(const std::vector<double>& values) {
    return std::all_of(values.begin(), values.end(), [](double v) { return std::isfinite(v); });
}

double median(std::vector<double> values) {
    if (values.empty()) throw std::invalid_argument("median of no values");
    std::sort(values.begin(), values.end());
    std::size_t n = values.size();
    return n % 2 ? values[n / 2] : 0.5 * (values[n / 2 - 1] + values[n / 2]);
}

}  // namespace

std::vector<SupplyPulse> pulse_train(double first, double period, int count, double amplitude) {
    if (count < 3 || !(period > 0) || !std::isfinite(first) || !std::isfinite(amplitude))
        throw std::invalid_argument("pulse train needs three or more pulses and a positive period");
    double width = period / count;
    std::vector<SupplyPulse> pulses;
    for (int j = 0; j < count; ++j) pulses.push_back({first + j * (period + width), width, amplitude});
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

double baseline_delay(const EdgeDelays& measured, const std::vector<std::pair<double, double>>& windows) {
    std::vector<double> chosen;
    for (std::size_t k = 0; k < measured.edges.size(); ++k)
        for (const auto& w : windows)
            if (measured.edges[k] >= w.first && measured.edges[k] < w.second) chosen.push_back(measured.delays[k]);
    if (chosen.size() < 3) throw std::invalid_argument("fewer than three edges without a pulse");
    return median(chosen);
}

std::vector<ImpulseSample> impulse_response(const std::vector<SupplyPulse>& pulses, const EdgeDelays& measured,
                                            double baseline) {
    if (!finite_all(measured.delays) || !std::isfinite(baseline))
        throw std::invalid_argument("non-finite delays");
    std::vector<ImpulseSample> samples;
    for (const auto& p : pulses) {
        auto it = std::upper_bound(measured.edges.begin(), measured.edges.end(), p.centre());
        if (it == measured.edges.end()) throw std::invalid_argument("no pin edge after a pulse");
        std::size_t k = it - measured.edges.begin();
        double shift = measured.delays[k] - baseline;
        if (!(p.area() != 0)) throw std::invalid_argument("a pulse has no area");
        samples.push_back({measured.edges[k] - p.centre(), shift, shift / p.area()});
    }
    std::sort(samples.begin(), samples.end(), [](const auto& a, const auto& b) { return a.tau < b.tau; });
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

double lasting_shift(const std::vector<double>& node_edges, std::pair<double, double> before,
                     std::pair<double, double> after) {
    std::vector<double> index, times;
    std::vector<double> later_index, later_times;
    for (std::size_t k = 0; k < node_edges.size(); ++k) {
        double t = node_edges[k];
        if (t >= before.first && t < before.second) index.push_back(k), times.push_back(t);
        if (t >= after.first && t < after.second) later_index.push_back(k), later_times.push_back(t);
    }
    if (index.size() < 3 || later_index.empty()) throw std::invalid_argument("too few ring edges for the lasting shift");

    // Fit the edges before the pulses with a straight line over the edge count
    double n = index.size(), sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (std::size_t k = 0; k < index.size(); ++k) {
        sx += index[k], sy += times[k], sxx += index[k] * index[k], sxy += index[k] * times[k];
    }
    double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    double offset = (sy - slope * sx) / n;
    double sum = 0;
    for (std::size_t k = 0; k < later_index.size(); ++k) sum += later_times[k] - (offset + slope * later_index[k]);
    return sum / later_index.size();
}

// Command

namespace {

struct Settings {
    std::string header;
    std::vector<std::string> netlists;
    std::string work = "build/isf/supply";
    std::string supply = "vddl";
    std::string node = "p0";
    std::string pin = "ck0";
    double level = 0;
    double frequency = 0;
    int pulses = 40;
    double amplitude = 5e-3;
    double ripple = 10e-3;
    std::vector<double> tones{10e6, 100e6, 1e9};
    double sweep_low = 10e6;
    double sweep_high = 1e9;
    double settle = 2e-9;
    int quiet_cycles = 6;
    int steps_per_cycle = 200;
};

double number(const std::string& option, const std::string& text) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw std::invalid_argument(option + ": not a number: '" + text + "'");
    }
    if (used != text.size() || !std::isfinite(value)) throw std::invalid_argument(option + ": not a number: '" + text + "'");
    return value;
}

std::vector<double> numbers(const std::string& option, const std::string& text) {
    std::vector<double> out;
    std::stringstream in(text);
    std::string item;
    while (std::getline(in, item, ',')) out.push_back(number(option, item));
    if (out.empty()) throw std::invalid_argument(option + ": no values");
    return out;
}

Settings parse(const std::vector<std::string>& args) {
    Settings s;
    bool level = false, frequency = false;
    for (std::size_t k = 0; k < args.size(); ++k) {
        const std::string& option = args[k];
        auto value = [&]() -> const std::string& {
            if (k + 1 >= args.size()) throw std::invalid_argument(option + " needs a value");
            return args[++k];
        };
        if (option == "--header") s.header = value();
        else if (option == "--netlist") {
            s.netlists.push_back(value());
            while (k + 1 < args.size() && args[k + 1].rfind("--", 0) != 0) s.netlists.push_back(args[++k]);
        } else if (option == "--work") s.work = value();
        else if (option == "--supply") s.supply = value();
        else if (option == "--node") s.node = value();
        else if (option == "--pin") s.pin = value();
        else if (option == "--level") s.level = number(option, value()), level = true;
        else if (option == "--frequency") s.frequency = number(option, value()), frequency = true;
        else if (option == "--pulses") s.pulses = static_cast<int>(number(option, value()));
        else if (option == "--amplitude") s.amplitude = number(option, value());
        else if (option == "--ripple") s.ripple = number(option, value());
        else if (option == "--tones") s.tones = numbers(option, value());
        else if (option == "--sweep") {
            auto range = numbers(option, value());
            if (range.size() != 2) throw std::invalid_argument("--sweep takes LOW,HIGH");
            s.sweep_low = range[0], s.sweep_high = range[1];
        } else if (option == "--settle") s.settle = number(option, value());
        else throw std::invalid_argument("supply: unknown option " + option);
    }
    if (s.header.empty() || s.netlists.empty()) throw std::invalid_argument("supply needs --header and --netlist");
    if (!level || !(s.level > 0)) throw std::invalid_argument("supply needs --level, the supply's nominal voltage");
    if (!frequency || !(s.frequency > 0)) throw std::invalid_argument("supply needs --frequency, the ring's rate");
    if (s.pulses < 20 || s.pulses > 50) throw std::invalid_argument("--pulses must be 20 to 50");
    if (!(std::abs(s.amplitude) > 0) || std::abs(s.amplitude) > 0.05 * s.level)
        throw std::invalid_argument("--amplitude must be non-zero and within 5 % of the supply");
    return s;
}

std::string figure(double value) {
    std::ostringstream out;
    out << std::setprecision(6) << value;
    return out.str();
}

}  // namespace

int supply_command(const std::vector<std::string>& args) {
    Settings s;
    try {
        s = parse(args);
    } catch (const std::invalid_argument& e) {
        std::cerr << "isf supply: " << e.what() << "\n";
        return 2;
    }

    try {
        // Place the pulses after the start-up and a quiet stretch
        double period = 1 / s.frequency;
        double step = period / s.steps_per_cycle;
        double first = s.settle + s.quiet_cycles * period;
        auto pulses = pulse_train(first, period, s.pulses, s.amplitude);
        double last = pulses.back().start + pulses.back().width;
        double stop = last + (s.quiet_cycles + 2) * period;
        double ramp = std::min(pulses[0].width / 4, step);

        // Run the circuit with the pulses on the supply
        std::ostringstream deck;
        deck << "* Roavel supply pulses on " << s.supply << "\n";
        for (const auto& line : include_lines(s.header, s.netlists)) deck << line << "\n";
        deck << pulse_source("v" + s.supply, s.supply, s.level, pulses, ramp);
        deck << std::setprecision(8) << ".tran 1p " << stop << " 0 " << step << " uic\n"
             << ".control\nset wr_singlescale\nset wr_vecnames\nrun\nrusage all\n"
             << "wrdata supply.txt v(" << s.node << ") v(" << s.pin << ")\nquit\n.endc\n.end\n";
        auto run = run_deck(s.work, "supply", deck.str(), {"supply.txt"});
        auto table = read_wrdata(std::filesystem::path(s.work) / "supply.txt", 3, 100);
        const auto& t = table.columns[0];
        const auto& node = table.columns[1];
        const auto& pin = table.columns[2];

        // Cross the ring node at the middle of its swing and the pin at half the supply
        double low = 1e300, high = -1e300;
        for (std::size_t k = 0; k < t.size(); ++k)
            if (t[k] >= s.settle && t[k] < first) low = std::min(low, node[k]), high = std::max(high, node[k]);
        if (!(high - low > 0.2)) throw SimError("supply: the ring node does not swing before the pulses");
        auto node_edges = crossings(t, node, 0.5 * (low + high), Edge::rising, s.settle);
        auto pin_edges = crossings(t, pin, s.level / 2, Edge::rising, s.settle);
        auto measured = edge_delays(node_edges, pin_edges);
        std::pair<double, double> before{s.settle, first}, after{last + period, stop};
        double baseline = baseline_delay(measured, {before, after});
        auto samples = impulse_response(pulses, measured, baseline);
        double width = pulses[0].width;
        double shift = lasting_shift(node_edges, before, after);
        double area = 0;
        for (const auto& p : pulses) area += p.area();
        double ring_per_vs = shift / area;

        // Write the impulse response
        std::filesystem::path folder(s.work);
        std::ofstream impulse(folder / "supply_impulse.csv");
        impulse << std::setprecision(10) << "tau_s,shift_s,h_s_per_vs\n";
        for (const auto& x : samples) impulse << x.tau << "," << x.shift << "," << x.h << "\n";
        if (!impulse) throw SimError("cannot write supply_impulse.csv");

        // Predict the jitter over the sweep and at the tones
        auto sweep = log_sweep(s.sweep_low, s.sweep_high, 30);
        std::ofstream isf(folder / "supply_isf.csv");
        isf << std::setprecision(10) << "f_hz,h_abs_s_per_v,h_phase_rad,pp_s,ring_pp_s\n";
        double worst = 0, worst_at = 0;
        std::vector<double> every = sweep;
        every.insert(every.end(), s.tones.begin(), s.tones.end());
        std::sort(every.begin(), every.end());
        for (double f : every) {
            auto h = transfer(samples, width, f);
            double pp = jitter_pp(samples, width, s.ripple, f);
            double ring = 2 * std::abs(s.ripple * ring_per_vs) / (2 * pi * f);
            isf << f << "," << std::abs(h) << "," << std::arg(h) << "," << pp << "," << ring << "\n";
            if (f >= s.sweep_low && f <= s.sweep_high && pp > worst) worst = pp, worst_at = f;
        }
        if (!isf) throw SimError("cannot write supply_isf.csv");

        // Print the figures, each an estimate from the ISF
        std::cout << "supply impulse response of " << s.pin << " against " << s.node << ": " << s.pulses
                  << " pulses of " << figure(s.amplitude * 1e3) << " mV and " << figure(width * 1e12)
                  << " ps on " << s.supply << ", baseline delay " << figure(baseline * 1e12) << " ps\n";
        std::cout << "estimates from the ISF for " << figure(s.ripple * 1e3) << " mV peak on " << s.supply << ":\n";
        for (double f : s.tones)
            std::cout << "pp_" << static_cast<long>(std::llround(f / 1e6)) << "mhz_ps = "
                      << figure(jitter_pp(samples, width, s.ripple, f) * 1e12) << "\n";
        std::cout << "worst_pp_ps = " << figure(worst * 1e12) << "\n";
        std::cout << "worst_at_hz = " << figure(worst_at) << "\n";
        std::cout << "dc_ps_per_mv = " << figure(std::abs(transfer(samples, width, 0)) * 1e9) << "\n";
        std::cout << "ring_shift_s_per_vs = " << figure(ring_per_vs) << "\n";
        std::cout << "ring_pp_" << static_cast<long>(std::llround(s.sweep_low / 1e6)) << "mhz_ps = "
                  << figure(2 * std::abs(s.ripple * ring_per_vs) / (2 * pi * s.sweep_low) * 1e12)
                  << " (open loop, the ring's own phase)\n";
        std::cout << "cpu_s = " << figure(run.cpu_s) << "\n";
        return 0;
    } catch (const std::exception& e) {
        std::cerr << "isf supply: " << e.what() << "\n";
        return 1;
    }
}

}  // namespace roavel::isf
