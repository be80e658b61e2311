// Ring ISF and phase noise
#include "ring.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "cli.h"
#include "edges.h"
#include "ngspice.h"
#include "noise.h"
#include "oscillator.h"
#include "shifts.h"

namespace roavel::isf {

namespace fs = std::filesystem;

double check_isf_sign(const std::string& node, const std::vector<double>& gamma, const std::vector<double>& slope,
                      double minimum) {
    if (gamma.size() != slope.size() || gamma.size() < 3)
        throw std::runtime_error(node + ": sign check needs Gamma and slope at three or more kicks");
    double r = correlation(gamma, slope);
    if (!(r >= minimum)) {
        char text[200];
        std::snprintf(text, sizeof text, "%.2f", r);
        throw std::runtime_error(node + ": Gamma runs against the node's slope (correlation " + text + ", at least " +
                                 std::to_string(minimum).substr(0, 4) +
                                 " needed); a kick's sign or the node's rise and fall are swapped");
    }
    auto rise = std::max_element(slope.begin(), slope.end()) - slope.begin();
    auto fall = std::min_element(slope.begin(), slope.end()) - slope.begin();
    if (!(gamma[rise] > 0) || !(gamma[fall] < 0))
        throw std::runtime_error(node + ": Gamma is not positive at the steepest rise and negative at the steepest fall; "
                                 "a kick's sign or the node's rise and fall are swapped");
    return r;
}

double linearity_pct(const std::vector<double>& full, const std::vector<double>& half, double peak) {
    if (full.size() != half.size() || full.empty()) throw std::runtime_error("linearity needs pairs of kicks");
    if (!(peak > 0)) throw std::runtime_error("linearity needs a non-zero Gamma");
    double worst = 0;
    for (std::size_t k = 0; k < full.size(); ++k) worst = std::max(worst, std::abs(half[k] - full[k]));
    return 100 * worst / peak;
}

namespace {

constexpr double two_pi = 2 * M_PI;

// Kick pulse: 0.5 ps rise, 1 ps flat, 0.5 ps fall, so the charge is 1.5 ps times the peak
constexpr double kick_rise = 0.5e-12;
constexpr double kick_flat = 1.0e-12;
constexpr double kick_length = 2 * kick_rise + kick_flat;
constexpr double kick_centre = kick_rise + 0.5 * kick_flat;
constexpr double kick_charge_per_amp = kick_rise + kick_flat;

// Run lengths
constexpr double start_time = 2.0e-9;       // start-up before any edge is used
constexpr double free_cycles = 8;           // cycles of the free run after the start-up
constexpr double lead_cycles = 6;           // edges before the first kick
constexpr double tail_cycles = 6;           // edges after the last kick
constexpr double linearity_bound_pct = 10;  // a kick outside the linear range fails

struct NodeSpec {
    std::string name;     // output name
    std::string spice;    // node in the deck
    double charge;        // full kick, coulombs
    double spacing;       // cycles to the next kick
    double settle;        // cycles of edges left out after the kick
    int half_every;       // every n-th kick is repeated at half charge
};

struct KickPlan {
    int node;
    double charge;
    bool half;
    int pair;      // index of the full kick a half kick repeats, else -1
    double time;   // pulse start
};

struct Waveforms {
    Table table;
    double period = 0;
    double reference = 0;  // a p0 rising crossing, phase 0
    double threshold = 0;
    std::map<std::string, double> swing;

    double at(const std::string& column, double phase) const {
        double t = reference + phase / two_pi * period;
        return value_at(table.columns[0], table.column(column), t);
    }
    double slope(const std::string& column, double phase) const {
        double h = period / 200;
        return (at(column, phase + two_pi * h / period) - at(column, phase - two_pi * h / period)) / (2 * h);
    }
};

std::string fmt(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

const std::vector<std::string>& ring_columns() {
    static const std::vector<std::string> names{"v(p0)", "v(p1)", "v(p2)", "v(p3)", "v(p4)",
                                                "v(p5)", "v(p6)", "v(p7)", "v(xring.vgnd)"};
    return names;
}

std::string wrdata_line(const std::string& file) {
    std::string line = "wrdata " + file;
    for (const auto& c : ring_columns()) line += " " + c;
    return line;
}

// Free-running waveforms: period, phase reference, threshold and swings
Waveforms free_run(const fs::path& work, const std::vector<std::string>& includes, const OscillatorDeck& base,
                   double period_guess, double& cpu) {
    OscillatorDeck deck = base;
    deck.tstop = start_time + free_cycles * period_guess;
    deck.tmax = period_guess / 200;
    deck.control = {wrdata_line("free.txt")};
    auto run = run_deck(work, "ring_free", oscillator_deck("Ring with its loads, free-running", includes, deck), {"free.txt"});
    cpu += run.cpu_s;

    Waveforms w;
    w.table = read_wrdata(work / "free.txt", 1 + ring_columns().size(), 100);
    const auto& t = w.table.columns[0];
    if (t.back() < 0.999 * deck.tstop) throw SimError("free.txt ends at " + fmt(t.back()) + " s, before the run's end (truncated)");
    const auto& p0 = w.table.column("v(p0)");
    double low = 1e9, high = -1e9;
    for (std::size_t k = 0; k < t.size(); ++k)
        if (t[k] > start_time) low = std::min(low, p0[k]), high = std::max(high, p0[k]);
    w.threshold = 0.5 * (low + high);
    auto rising = crossings(t, p0, w.threshold, Edge::rising, start_time);
    if (rising.size() < 4 || high - low < 0.1)
        throw SimError("the ring does not oscillate in the free run (" + std::to_string(rising.size()) +
                       " rising edges of p0, swing " + fmt(high - low) + " V)");
    w.period = (rising.back() - rising[rising.size() - 3]) / 2;
    w.reference = rising[rising.size() - 2];
    for (const auto& c : ring_columns()) {
        const auto& v = w.table.column(c);
        double lo = 1e9, hi = -1e9;
        for (std::size_t k = 0; k < t.size(); ++k)
            if (t[k] >= w.reference && t[k] <= w.reference + w.period) lo = std::min(lo, v[k]), hi = std::max(hi, v[k]);
        w.swing[c] = hi - lo;
    }
    return w;
}

// Kick times: each at its target phase, at least its spacing after the one before
std::vector<KickPlan> plan_kicks(const std::vector<NodeSpec>& nodes, int kicks, const Waveforms& w, double scale) {
    std::vector<KickPlan> plan;
    double earliest = start_time + lead_cycles * w.period;
    for (int k = 0; k < kicks; ++k) {
        double target = two_pi * (k + 0.5) / kicks;
        for (std::size_t n = 0; n < nodes.size(); ++n) {
            int repeats = (nodes[n].half_every > 0 && k % nodes[n].half_every == 0) ? 2 : 1;
            for (int r = 0; r < repeats; ++r) {
                double cycles = std::ceil((earliest - w.reference) / w.period - target / two_pi);
                double time = w.reference + (cycles + target / two_pi) * w.period - kick_centre;
                if (time < earliest) time += w.period;
                KickPlan kick{static_cast<int>(n), nodes[n].charge * scale * (r ? 0.5 : 1.0), r == 1,
                              r == 1 ? static_cast<int>(plan.size()) - 1 : -1, time};
                plan.push_back(kick);
                earliest = time + nodes[n].spacing * w.period;
            }
        }
    }
    return plan;
}

std::vector<std::string> kick_sources(const std::vector<NodeSpec>& nodes, const std::vector<KickPlan>& plan) {
    std::vector<std::string> lines;
    for (std::size_t n = 0; n < nodes.size(); ++n) {
        std::ostringstream line;
        line << "ikick_" << nodes[n].name << " 0 " << nodes[n].spice << " pwl(0 0";
        int count = 0;
        for (const auto& kick : plan) {
            if (kick.node != static_cast<int>(n)) continue;
            double amps = kick.charge / kick_charge_per_amp;
            line << "\n+ " << fmt(kick.time) << " 0 " << fmt(kick.time + kick_rise) << " " << fmt(amps) << " "
                 << fmt(kick.time + kick_rise + kick_flat) << " " << fmt(amps) << " " << fmt(kick.time + kick_length) << " 0";
            ++count;
        }
        line << ")";
        if (count) lines.push_back(line.str());
    }
    return lines;
}

struct KickResult {
    double phase;
    double dphi;
    double capacitance;
};

// Phase shift of every kick from the edges of all eight ring nodes
std::vector<KickResult> kick_run(const fs::path& work, const std::string& name, const std::vector<std::string>& includes,
                                 const OscillatorDeck& base, const std::vector<NodeSpec>& nodes,
                                 const std::vector<KickPlan>& plan, const Waveforms& w, double& cpu, ShiftFit& fit) {
    OscillatorDeck deck = base;
    deck.tstop = plan.back().time + tail_cycles * w.period;
    deck.tmax = w.period / 200;
    deck.extra = kick_sources(nodes, plan);
    deck.control = {wrdata_line(name + ".txt")};
    std::cerr << name << ": " << plan.size() << " kicks, " << fmt(deck.tstop * 1e9) << " ns at "
              << fmt(deck.tmax * 1e12) << " ps steps" << std::endl;
    auto run = run_deck(work, name, oscillator_deck("Ring with its loads, charge kicks", includes, deck), {name + ".txt"});
    cpu += run.cpu_s;
    std::cerr << name << ": " << fmt(run.cpu_s) << " s of CPU" << std::endl;

    Table table = read_wrdata(work / (name + ".txt"), 1 + ring_columns().size(), 100);
    const auto& t = table.columns[0];
    if (t.back() < 0.999 * deck.tstop) throw SimError(name + ".txt ends at " + fmt(t.back()) + " s, before the run's end (truncated)");

    // Edge trains, p0 rising first
    double from = plan.front().time - (lead_cycles - 1) * w.period;
    std::vector<std::vector<double>> trains;
    for (Edge edge : {Edge::rising, Edge::falling})
        for (int j = 0; j < 8; ++j) {
            auto train = crossings(t, table.column("v(p" + std::to_string(j) + ")"), w.threshold, edge, from);
            trains.push_back(train);
        }
    std::vector<Kick> kicks;
    for (const auto& kick : plan) kicks.push_back({kick.time, nodes[kick.node].settle * w.period});
    fit = fit_shifts(trains, kicks);

    std::vector<KickResult> results;
    for (std::size_t k = 0; k < plan.size(); ++k) {
        const auto& kick = plan[k];
        const auto& v = table.column(nodes[kick.node].spice == "xring.vgnd" ? "v(xring.vgnd)" : "v(" + nodes[kick.node].spice + ")");
        // Step of the node against the cycle before, taken back to the pulse centre
        double ta = kick.time + kick_length, tb = ta + 1.5e-12, tc = kick.time + kick_centre;
        double da = value_at(t, v, ta) - value_at(t, v, ta - fit.period);
        double db = value_at(t, v, tb) - value_at(t, v, tb - fit.period);
        double step = da + (da - db) * (ta - tc) / (tb - ta);
        double phase = fit.phase_at(kick.time + kick_centre);
        double dphi = -two_pi * fit.shifts[k] / fit.period;
        results.push_back({phase, dphi, kick.charge != 0 ? kick.charge / step : NAN});
    }
    return results;
}

double median(std::vector<double> values) {
    values.erase(std::remove_if(values.begin(), values.end(), [](double v) { return !std::isfinite(v); }), values.end());
    if (values.empty()) throw std::runtime_error("no finite value for a median");
    std::nth_element(values.begin(), values.begin() + values.size() / 2, values.end());
    return values[values.size() / 2];
}

// Noise spectra of one probe at every phase point, from the deck's own wrdata files
std::vector<CurrentNoise> read_noise(const fs::path& work, const std::string& probe, int points) {
    std::vector<CurrentNoise> noise;
    for (int m = 0; m < points; ++m) {
        auto table = read_wrdata(work / ("noise_" + probe + "_" + std::to_string(m) + ".txt"), 2, 5);
        std::vector<double> power;
        for (double v : table.columns[1]) power.push_back(v * v);
        noise.push_back(fit_current_noise(two_pi * m / points, table.columns[0], power));
    }
    return noise;
}

std::string noise_controls(const std::vector<std::string>& includes, int band, double vctrl) {
    std::ostringstream out;
    for (const auto& line : includes) out << line << "\n";
    out << "\n* supplies and controls\n";
    out << "vq vddq 0 {vdd} ac 0\nven en 0 {vdd}\nvh hold 0 0\nvc vctrl 0 " << fmt(vctrl) << "\n";
    for (int bit = 0; bit < 4; ++bit) out << "vbit" << bit << " b" << bit << " 0 {" << ((band >> bit) & 1) << "*vdd}\n";
    return out.str();
}

// One noise analysis for each probe and phase point. Each analysis makes two plots,
// the spectrum first, so the k-th analysis's spectrum is plot noise(2k - 1).
std::string noise_sweep(const std::vector<std::string>& probes, int points,
                        const std::function<std::string(int)>& alter_lines, std::vector<std::string>& expect) {
    std::ostringstream out;
    out << "\n.option rshunt=1e10\n.control\nset wr_singlescale\nset wr_vecnames\n";
    int analysis = 0;
    for (int m = 0; m < points; ++m) {
        out << alter_lines(m);
        for (const auto& probe : probes) {
            ++analysis;
            std::string file = "noise_" + probe + "_" + std::to_string(m) + ".txt";
            out << "noise v(s" << probe << ") vq dec 1 1e5 1e9\n";
            out << "wrdata " << file << " noise" << 2 * analysis - 1 << ".onoise_spectrum\n";
            expect.push_back(file);
        }
    }
    out << "rusage all\nquit\n.endc\n.end\n";
    return out.str();
}

// Short-circuit noise current into p0 and p4 with the ring's nodes held at their values
// in the cycle, and into vgnd from the legs and bias alone
struct NoiseSets {
    std::vector<CurrentNoise> p0, p4, legs;
};

NoiseSets noise_run(const fs::path& work, const std::vector<std::string>& includes, int band, double vctrl,
                    const Waveforms& w, int points, double& cpu) {
    std::ostringstream ring;
    ring << "* Ring noise currents into p0 and p4 at the cycle's bias points\n" << noise_controls(includes, band, vctrl);
    ring << "\n* ring with its nodes and virtual ground held, p0 and p4 through ammeters\n";
    ring << "xbias vddq 0 en nbias pbias vpre bias\n";
    ring << "xring vddq 0 vctrl b0 b1 b2 b3 nbias hold p0 p1 p2 p3 p4 p5 p6 p7 tap ring\n";
    for (int j = 0; j < 8; ++j) {
        if (j == 0 || j == 4) {
            ring << "vf" << j << " f" << j << " 0 0.35\nvm" << j << " f" << j << " p" << j << " 0\n";
            ring << "hs" << j << " s" << j << " 0 vm" << j << " 1\nrs" << j << " s" << j << " 0 1k\n";
        } else {
            ring << "vf" << j << " p" << j << " 0 0.35\n";
        }
    }
    ring << "vfg xring.vgnd 0 0.33\n";
    std::vector<std::string> expect;
    ring << noise_sweep({"0", "4"}, points, [&](int m) {
        std::ostringstream lines;
        double phase = two_pi * m / points;
        for (int j = 0; j < 8; ++j) lines << "alter vf" << j << " = " << fmt(w.at("v(p" + std::to_string(j) + ")", phase)) << "\n";
        lines << "alter vfg = " << fmt(w.at("v(xring.vgnd)", phase)) << "\n";
        return lines.str();
    }, expect);
    auto run = run_deck(work, "ring_noise", ring.str(), expect);
    cpu += run.cpu_s;
    std::cerr << "ring_noise: " << fmt(run.cpu_s) << " s of CPU" << std::endl;

    std::ostringstream legs;
    legs << "* Leg and bias noise current into vgnd at the cycle's bias points\n" << noise_controls(includes, band, vctrl);
    legs << "\n* legs and bias, vgnd held through an ammeter\n";
    legs << "xbias vddq 0 en nbias pbias vpre bias\n";
    legs << "xlegs vddq 0 vctrl b0 b1 b2 b3 nbias hold vgnd ring_legs\n";
    legs << "vfg fg 0 0.33\nvmg fg vgnd 0\nhsg sg 0 vmg 1\nrsg sg 0 1k\n";
    std::vector<std::string> expect_legs;
    legs << noise_sweep({"g"}, points, [&](int m) {
        return "alter vfg = " + fmt(w.at("v(xring.vgnd)", two_pi * m / points)) + "\n";
    }, expect_legs);
    auto legs_run = run_deck(work, "legs_noise", legs.str(), expect_legs);
    cpu += legs_run.cpu_s;
    std::cerr << "legs_noise: " << fmt(legs_run.cpu_s) << " s of CPU" << std::endl;

    return {read_noise(work, "0", points), read_noise(work, "4", points), read_noise(work, "g", points)};
}

void write_csv(const fs::path& path, const std::vector<IsfPoint>& gamma, const Waveforms& w, const std::string& column) {
    std::ofstream out(path);
    out << "phase_rad,gamma,node_v\n";
    for (const auto& p : periodic(gamma)) {
        char line[120];
        std::snprintf(line, sizeof line, "%.6f,%.6g,%.6f\n", p.phase, p.gamma, w.at(column, p.phase));
        out << line;
    }
    if (!out) throw std::runtime_error("cannot write " + path.string());
}

int ring_main(const Options& options) {
    options.only({"band", "vctrl", "kicks", "noise-points", "charge-scale", "zero-check", "f0-guess"});
    if (options.work.empty()) throw std::runtime_error("--work is required");
    fs::path work = fs::absolute(options.work);
    fs::create_directories(work);
    int band = options.integer("band", -1);
    double vctrl = options.number("vctrl");
    int kicks = options.integer("kicks", 24);
    int points = options.integer("noise-points", 16);
    double scale = options.number("charge-scale", 1.0);
    if (band < 0 || band > 15) throw std::runtime_error("--band must be 0 to 15");
    if (kicks < 20 || kicks > 50) throw std::runtime_error("--kicks must be 20 to 50 (kicks on each node)");
    if (points < 8) throw std::runtime_error("--noise-points must be 8 or more");
    auto includes = include_lines(options.header, options.netlists);
    double cpu = 0;

    // Operating point and free run
    auto state = operating_point(work, includes, band, vctrl, &cpu);
    OscillatorDeck base;
    base.band = band;
    base.vctrl = vctrl;
    base.initial = start_lines(state, vctrl);
    auto w = free_run(work, includes, base, 1 / options.number("f0-guess", 4e9), cpu);
    std::cerr << "free run: period " << fmt(w.period * 1e12) << " ps, p0 swing " << fmt(w.swing["v(p0)"]) << " V" << std::endl;

    // Kicks on p0, p4 and vgnd
    std::vector<NodeSpec> nodes{{"p0", "p0", 0.3e-15, 4, 2.5, 4},
                                {"p4", "p4", 0.3e-15, 4, 2.5, 4},
                                {"vgnd", "xring.vgnd", 10e-15, 6, 4.5, 6}};
    auto plan = plan_kicks(nodes, kicks, w, scale);
    ShiftFit fit;
    auto results = kick_run(work, "ring_kicks", includes, base, nodes, plan, w, cpu, fit);
    std::cerr << "edge fit: " << fit.edges_used << " edges, residual " << fmt(fit.residual_rms * 1e15) << " fs rms" << std::endl;
    double period = fit.period;

    std::string run_label = "ISF tool ring, schematic transistors, band " + std::to_string(band) + ", vctrl " + fmt(vctrl) + " V";
    std::printf("# Estimates from charge kicks and .noise on the schematic ring with its PLL loads (%s).\n", run_label.c_str());
    std::printf("# p0 and p4 stand for the eight ring nodes: p1 to p3 repeat p0 and p5 to p7 repeat p4, each 45 degrees later.\n");

    // Gamma of each node
    std::vector<std::vector<IsfPoint>> g(nodes.size()), gamma(nodes.size());
    std::vector<double> qmax(nodes.size());
    double worst_linearity = 0;
    for (std::size_t n = 0; n < nodes.size(); ++n) {
        std::string column = nodes[n].spice == "xring.vgnd" ? "v(xring.vgnd)" : "v(" + nodes[n].spice + ")";
        std::vector<double> caps;
        for (std::size_t k = 0; k < plan.size(); ++k)
            if (plan[k].node == static_cast<int>(n) && !plan[k].half) caps.push_back(results[k].capacitance);
        double cap = median(caps);
        double swing = nodes[n].spice == "xring.vgnd" ? w.swing["v(p0)"] : w.swing[column];
        qmax[n] = cap * swing;
        std::vector<double> full, half, slopes, values;
        for (std::size_t k = 0; k < plan.size(); ++k) {
            if (plan[k].node != static_cast<int>(n)) continue;
            double gk = results[k].dphi / plan[k].charge;
            if (plan[k].half) continue;
            g[n].push_back({results[k].phase, gk});
            gamma[n].push_back({results[k].phase, gk * qmax[n]});
            slopes.push_back(w.slope(column, results[k].phase));
            values.push_back(gk * qmax[n]);
        }
        auto sorted = periodic(gamma[n]);
        double peak = 0;
        for (const auto& p : sorted) peak = std::max(peak, std::abs(p.gamma));
        for (std::size_t k = 0; k < plan.size(); ++k) {
            if (plan[k].node != static_cast<int>(n) || !plan[k].half) continue;
            half.push_back(results[k].dphi / plan[k].charge * qmax[n]);
            full.push_back(interpolate(sorted, results[k].phase));
        }
        double lin = linearity_pct(full, half, peak);
        worst_linearity = std::max(worst_linearity, lin);
        std::cerr << nodes[n].name << ": C " << fmt(cap * 1e15) << " fF, kick " << fmt(100 * nodes[n].charge * scale / qmax[n])
                  << " % of q_max, linearity " << fmt(lin) << " %" << std::endl;
        if (nodes[n].spice != "xring.vgnd") check_isf_sign(nodes[n].name, values, slopes);

        std::string source = run_label + ", " + std::to_string(kicks) + " kicks on " + nodes[n].name;
        print_estimate("gamma_rms_" + nodes[n].name, gamma_rms(gamma[n]), source);
        print_estimate("gamma_dc_" + nodes[n].name, gamma_dc(gamma[n]), source);
        print_estimate("qmax_fc_" + nodes[n].name, qmax[n] * 1e15, source + ", C from the kick's step times the " +
                                                                          (nodes[n].spice == "xring.vgnd" ? std::string("ring node's swing") : "node's swing"));
        write_csv(work / ("isf_" + nodes[n].name + ".csv"), gamma[n], w, column);
    }
    print_estimate("linearity_pct", worst_linearity, run_label + ", half-charge kicks against full, largest of the three nodes");
    print_estimate("f0_ghz", 1e-9 / period, run_label + ", edge fit of the kick run");
    if (worst_linearity > linearity_bound_pct)
        throw std::runtime_error("kicks are not linear: " + fmt(worst_linearity) + " % between full and half charge, bound " +
                                 fmt(linearity_bound_pct) + " %");

    // Noise floor of the method
    if (options.has("zero-check")) {
        auto zero_plan = plan;
        for (auto& kick : zero_plan) kick.charge = 0;
        ShiftFit zero_fit;
        auto zero = kick_run(work, "ring_zero", includes, base, nodes, zero_plan, w, cpu, zero_fit);
        for (std::size_t n = 0; n < nodes.size(); ++n) {
            double sum = 0;
            int count = 0;
            for (std::size_t k = 0; k < plan.size(); ++k)
                if (plan[k].node == static_cast<int>(n) && !plan[k].half) {
                    double floor_gamma = zero[k].dphi / plan[k].charge * qmax[n];
                    sum += floor_gamma * floor_gamma;
                    ++count;
                }
            print_estimate("floor_gamma_rms_" + nodes[n].name, std::sqrt(sum / count),
                           run_label + ", zero-charge kicks at the same times, Gamma as if the full charge had been given");
        }
    }

    // Phase noise by source
    auto sets = noise_run(work, includes, band, vctrl, w, points, cpu);
    PhaseNoise ring_devices = node_phase_noise(g[0], sets.p0);
    PhaseNoise p4 = node_phase_noise(g[1], sets.p4);
    ring_devices.white = 4 * (ring_devices.white + p4.white);
    ring_devices.flicker = 4 * (ring_devices.flicker + p4.flicker);
    PhaseNoise legs = node_phase_noise(g[2], sets.legs);
    PhaseNoise total = ring_devices;
    total += legs;
    std::string pn_source = run_label + ", Hajimiri and Lee from the kicks' dphi/dq and .noise at " + std::to_string(points) +
                            " bias points, free-running";
    for (double f : {1e5, 1e6, 1e7}) {
        std::string name = f == 1e5 ? "100khz" : f == 1e6 ? "1mhz" : "10mhz";
        print_estimate("ring_pn_dbc_hz_" + name, total.dbc_hz(f), pn_source);
    }
    print_estimate("ring_pn_ring_devices_dbc_hz_1mhz", ring_devices.dbc_hz(1e6), pn_source + ", ring devices into p0 to p7");
    print_estimate("ring_pn_legs_bias_dbc_hz_1mhz", legs.dbc_hz(1e6), pn_source + ", legs and bias into vgnd");

    std::ofstream file(work / "ring_phase_noise.txt");
    char line[200];
    file << "# Ring phase noise by source, estimate from the ISF tool (schematic), free-running\n";
    file << "# S_phi(f) = white * (1e6 / f)^2 + flicker * (1e6 / f)^3, one-sided, rad^2/Hz\n";
    std::snprintf(line, sizeof line, "f0_hz = %.9g\n", 1 / period);
    file << line;
    std::snprintf(line, sizeof line, "source ring_devices %.6g %.6g\n", ring_devices.white, ring_devices.flicker);
    file << line;
    std::snprintf(line, sizeof line, "source legs_bias %.6g %.6g\n", legs.white, legs.flicker);
    file << line;
    if (!file) throw std::runtime_error("cannot write ring_phase_noise.txt");

    std::printf("cpu_s = %.1f  # ngspice CPU of every run of this call\n", cpu);
    return 0;
}

const bool registered = register_command(
    {"ring", "ring --band B --vctrl V [--kicks K (24, 20 to 50)] [--noise-points M (16)] [--charge-scale S] [--zero-check]",
     ring_main});

}  // namespace

}  // namespace roavel::isf
