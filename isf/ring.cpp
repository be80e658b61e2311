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
// The period settles to 0.03 ps within 1.4 ns of the start at tt, which the edge fit's
// drift terms cannot follow, so no earlier edge is used.
constexpr double start_time = 1.4e-9;       // start-up before any edge is used
constexpr double free_cycles = 2.8;         // cycles of the free run after the start-up, to place the kicks
// The ring with its divider aborts on "timestep too small" at 5 ps steps, and at ff
// also at 2 ps, so no run takes longer steps than 1.5 ps.
constexpr double longest_step = 1.5e-12;
constexpr double lead_cycles = 2.1;         // kick-free cycles, the reference waveform
constexpr double tail_cycles = 1.5;         // edges after the last kick
constexpr double linearity_bound_pct = 10;  // a kick outside the linear range fails

// Settling after a kick
// A kick's amplitude transient is gone within 0.75 cycles. The slower rest, through
// vgnd and its 2 pF, decays by about 5 times a cycle at tt, and the edge fit takes it
// as a tail, so kicks need not wait for it.
constexpr double settle_cycles = 0.75;

struct NodeSpec {
    std::string name;     // output name
    std::string spice;    // node in the deck
    std::string column;   // wrdata column
    double charge;        // full kick, coulombs
    double spacing;       // cycles to the next kick
    int kicks;            // full-charge kicks
    int halves;           // kicks repeated at half charge
};

struct KickPlan {
    int node;
    double charge;
    bool half;
    bool paired;    // a full kick that a half kick follows
    double target;  // phase
    double time;    // pulse start
};

struct Waveforms {
    Table table;
    double period = 0;
    double reference = 0;  // a p0 rising crossing, phase 0
    double threshold = 0;

    double at(const std::string& column, double phase) const {
        double t = reference + std::fmod(std::fmod(phase, two_pi) + two_pi, two_pi) / two_pi * period;
        return value_at(table.columns[0], table.column(column), t);
    }
    double slope(const std::string& column, double phase) const {
        double h = period / 200;
        return (at(column, phase + two_pi * h / period) - at(column, phase - two_pi * h / period)) / (2 * h);
    }
    double swing(const std::string& column) const {
        double low = 1e9, high = -1e9;
        for (int k = 0; k < 400; ++k) {
            double v = at(column, two_pi * k / 400);
            low = std::min(low, v);
            high = std::max(high, v);
        }
        return high - low;
    }
};

std::string fmt(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

std::string ground_column() { return "v(" + ring_ground + ")"; }

const std::vector<std::string>& ring_columns() {
    static const std::vector<std::string> names{"v(p0)", "v(p1)", "v(p2)", "v(p3)", "v(p4)",
                                                "v(p5)", "v(p6)", "v(p7)", ground_column()};
    return names;
}

std::string wrdata_line(const std::string& file) {
    std::string line = "wrdata " + file;
    for (const auto& c : ring_columns()) line += " " + c;
    return line;
}

Table read_ring_table(const fs::path& path, double tstop) {
    Table table = read_wrdata(path, 1 + ring_columns().size(), 100);
    for (std::size_t k = 0; k < ring_columns().size(); ++k)
        if (table.names[k + 1] != ring_columns()[k])
            throw SimError(path.string() + ": column " + std::to_string(k + 2) + " is " + table.names[k + 1] + ", not " +
                           ring_columns()[k]);
    if (table.columns[0].back() < 0.999 * tstop)
        throw SimError(path.string() + " ends at " + fmt(table.columns[0].back()) + " s, before the run's end " + fmt(tstop) +
                       " s (truncated)");
    return table;
}

// Period and phase of p0 from a run, with the cycle that follows `from`
Waveforms cycle_of(Table table, double from, double threshold, const std::string& run) {
    Waveforms w;
    const auto& t = table.columns[0];
    const auto& p0 = table.column("v(p0)");
    w.threshold = threshold;
    auto rising = crossings(t, p0, threshold, Edge::rising, from);
    if (rising.size() < 2)
        throw SimError(run + ": the ring does not oscillate (" + std::to_string(rising.size()) + " rising edges of p0 after " +
                       fmt(from * 1e9) + " ns)");
    w.reference = rising[0];
    w.period = rising[1] - rising[0];
    w.table = std::move(table);
    return w;
}

// Free-running waveforms: period, phase reference and threshold
Waveforms free_run(const fs::path& work, const std::vector<std::string>& includes, const OscillatorDeck& base,
                   double period_guess, double& cpu) {
    OscillatorDeck deck = base;
    deck.tstop = start_time + free_cycles * period_guess;
    deck.tmax = std::min(period_guess / 200, longest_step);
    deck.control = {wrdata_line("free.txt")};
    auto run = run_deck(work, "ring_free", oscillator_deck("Ring with its loads, free-running", includes, deck), {"free.txt"});
    cpu += run.cpu_s;

    Table table = read_ring_table(work / "free.txt", deck.tstop);
    const auto& t = table.columns[0];
    const auto& p0 = table.column("v(p0)");
    double low = 1e9, high = -1e9;
    for (std::size_t k = 0; k < t.size(); ++k)
        if (t[k] > start_time) low = std::min(low, p0[k]), high = std::max(high, p0[k]);
    if (!(high - low > 0.1)) throw SimError("ring_free: the ring does not oscillate (p0 swings " + fmt(high - low) + " V)");
    auto rising = crossings(t, p0, 0.5 * (low + high), Edge::rising, start_time);
    if (rising.size() < 2) throw SimError("ring_free: fewer than two rising edges of p0 after the start-up");
    return cycle_of(std::move(table), rising[rising.size() - 2] - 1e-15, 0.5 * (low + high), "ring_free");
}

// Kick times: greedily the pending kick that can come first after the spacing of the
// one before. A half kick follows its full one at the same phase, so the two see the
// same waveform. Every node's kicks alternate in sign and the vgnd kicks come last,
// because each vgnd kick moves the ring's phase by about 0.17 rad at tt, which would
// carry later kicks off their target phases.
std::vector<KickPlan> plan_kicks(const std::vector<NodeSpec>& nodes, const Waveforms& w, double scale) {
    std::vector<KickPlan> plan;
    double earliest = start_time + lead_cycles * w.period;
    auto time_for = [&](const KickPlan& kick) {
        double cycles = std::ceil((earliest + kick_centre - w.reference) / w.period - kick.target / two_pi - 1e-9);
        return w.reference + (cycles + kick.target / two_pi) * w.period - kick_centre;
    };
    auto place = [&](KickPlan kick) {
        kick.time = time_for(kick);
        plan.push_back(kick);
        earliest = kick.time + nodes[kick.node].spacing * w.period;
    };
    for (bool ground : {false, true}) {
        std::vector<KickPlan> pending;
        for (std::size_t n = 0; n < nodes.size(); ++n) {
            if ((nodes[n].name == "vgnd") != ground) continue;
            double offset = 0.5 + 0.25 * n;
            std::size_t first = pending.size();
            for (int k = 0; k < nodes[n].kicks; ++k)
                pending.push_back({static_cast<int>(n), nodes[n].charge * scale * (k % 2 ? -1 : 1), false, false,
                                   two_pi * (k + offset) / nodes[n].kicks, 0});
            for (int h = 0; h < nodes[n].halves; ++h)
                pending[first + (2 * h + 1) * nodes[n].kicks / (2 * nodes[n].halves)].paired = true;
        }
        while (!pending.empty()) {
            std::size_t best = 0;
            for (std::size_t k = 1; k < pending.size(); ++k)
                if (time_for(pending[k]) < time_for(pending[best]) - 1e-15) best = k;
            KickPlan kick = pending[best];
            pending.erase(pending.begin() + best);
            place(kick);
            if (kick.paired) {
                KickPlan half = kick;
                half.charge *= 0.5;
                half.half = true;
                half.paired = false;
                place(half);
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
    double step;
};

struct KickRun {
    std::vector<KickResult> kicks;
    ShiftFit fit;
    Waveforms lead;  // the kick-free cycle before the first kick, at the run's own steps
};

// Phase shift of every kick from the edges of all eight ring nodes
KickRun kick_run(const fs::path& work, const std::string& name, const std::vector<std::string>& includes,
                 const OscillatorDeck& base, const std::vector<NodeSpec>& nodes, const std::vector<KickPlan>& plan,
                 const Waveforms& w, double& cpu, double tau = 0) {
    OscillatorDeck deck = base;
    deck.tstop = plan.back().time + tail_cycles * w.period;
    deck.tmax = std::min(w.period / 200, longest_step);
    deck.extra = kick_sources(nodes, plan);
    deck.control = {wrdata_line(name + ".txt")};
    std::cerr << name << ": " << plan.size() << " kicks, " << fmt(deck.tstop * 1e9) << " ns at " << fmt(deck.tmax * 1e12)
              << " ps steps" << std::endl;
    auto run = run_deck(work, name, oscillator_deck("Ring with its loads, charge kicks", includes, deck), {name + ".txt"});
    cpu += run.cpu_s;
    std::cerr << name << ": " << fmt(run.cpu_s) << " s of CPU" << std::endl;

    KickRun out;
    Table table = read_ring_table(work / (name + ".txt"), deck.tstop);
    const auto& t = table.columns[0];

    // Threshold in the middle of the swing of p0 before the first kick
    const auto& p0 = table.column("v(p0)");
    double low = 1e9, high = -1e9;
    for (std::size_t k = 0; k < t.size() && t[k] < plan.front().time; ++k)
        if (t[k] > start_time) low = std::min(low, p0[k]), high = std::max(high, p0[k]);
    if (!(high - low > 0.1)) throw SimError(name + ": the ring does not oscillate (p0 swings " + fmt(high - low) + " V)");
    double threshold = 0.5 * (low + high);

    // Edge trains, p0 rising first
    std::vector<std::vector<double>> trains;
    for (Edge edge : {Edge::rising, Edge::falling})
        for (int j = 0; j < 8; ++j)
            trains.push_back(crossings(t, table.column("v(p" + std::to_string(j) + ")"), threshold, edge, start_time));
    std::vector<Kick> kicks;
    for (const auto& kick : plan) kicks.push_back({kick.time, settle_cycles * w.period});
    std::vector<int> polarity(16, 1);
    std::fill(polarity.begin() + 8, polarity.end(), -1);
    out.fit = fit_shifts(trains, kicks, true, polarity, tau);
    const auto& fit = out.fit;
    std::cerr << name << ": edge fit of " << fit.edges_used << " edges, residual " << fmt(fit.residual_rms * 1e15)
              << " fs rms, tail " << fmt(fit.tau / fit.period) << " cycles" << std::endl;

    // Step of each kick against the kick-free cycle, at the kick's phase
    Waveforms lead = cycle_of(table, start_time, threshold, name);
    if (lead.reference + lead.period > plan.front().time) throw SimError(name + ": no kick-free cycle before the first kick");
    lead.period = fit.period;
    for (std::size_t k = 0; k < plan.size(); ++k) {
        const auto& kick = plan[k];
        const auto& column = nodes[kick.node].column;
        const auto& v = table.column(column);
        // The kick's own shift is what the step makes, so take the phase from before it,
        // and take the step back to the pulse centre from two times after the pulse
        double start = fit.phase_at(kick.time);
        auto step_at = [&](double delay) {
            return value_at(t, v, kick.time + delay) - lead.at(column, start + two_pi * delay / fit.period);
        };
        double first = kick_length, second = kick_length + 1.5e-12;
        double near = step_at(first), far = step_at(second);
        double step = near + (near - far) * (first - kick_centre) / (second - first);
        out.kicks.push_back({start + two_pi * kick_centre / fit.period, -two_pi * fit.shifts[k] / fit.period, step});
    }
    out.lead = std::move(lead);
    return out;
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

// Tracking block at its preset with its noise. The inductor holds vtrk at the copy's diode
// at DC alone, as the outer loop does, because with hold low the tracking capacitor has
// no DC path of its own.
std::string tracking_lines(const std::string& copy_node) {
    return "xtrack vddq 0 vctrl vpre hold nbias vtrk track\netrack track_dc 0 " + copy_node +
           " 0 1\nltrack track_dc vtrk 1e9\n";
}

// One noise analysis for each probe and phase point. Each analysis makes two plots,
// the spectrum first, so the k-th analysis's spectrum is plot noise(2k - 1).
std::string noise_sweep(const std::vector<std::string>& probes, int points,
                        const std::function<std::string(int)>& alter_lines, std::vector<std::string>& expect) {
    std::ostringstream out;
    // Newton from zero fails on these decks, and source stepping finds the point in a
    // third of the iterations that gmin stepping takes. The tracking hold's source and
    // inductor left the default 10 source steps a singular matrix at some bias points
    // (band 5 at tt), which 100 steps pass.
    out << "\n.option rshunt=1e10 noopiter gminsteps=0 srcsteps=100\n.control\nset wr_singlescale\nset wr_vecnames\n";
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
    ring << "xring vddq 0 vctrl b0 b1 b2 b3 nbias hold vtrk p0 p1 p2 p3 p4 p5 p6 p7 tap ring\n";
    ring << tracking_lines("xring.xlegs.pcopy");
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
        lines << "alter vfg = " << fmt(w.at(ground_column(), phase)) << "\n";
        return lines.str();
    }, expect);
    auto run = run_deck(work, "ring_noise", ring.str(), expect);
    cpu += run.cpu_s;
    std::cerr << "ring_noise: " << fmt(run.cpu_s) << " s of CPU" << std::endl;

    std::ostringstream legs;
    legs << "* Leg and bias noise current into vgnd at the cycle's bias points\n" << noise_controls(includes, band, vctrl);
    legs << "\n* legs and bias, vgnd held through an ammeter\n";
    legs << "xbias vddq 0 en nbias pbias vpre bias\n";
    legs << "xlegs vddq 0 vctrl b0 b1 b2 b3 nbias hold vtrk vgnd ring_legs\n";
    legs << tracking_lines("xlegs.pcopy");
    legs << "vfg fg 0 0.33\nvmg fg vgnd 0\nhsg sg 0 vmg 1\nrsg sg 0 1k\n";
    std::vector<std::string> expect_legs;
    legs << noise_sweep({"g"}, points, [&](int m) {
        return "alter vfg = " + fmt(w.at(ground_column(), two_pi * m / points)) + "\n";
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

// One kick-free cycle of p0, p4 and vgnd, for plots
void write_waveform(const fs::path& path, const Waveforms& w) {
    std::ofstream out(path);
    out << "phase_rad,p0,p4,vgnd\n";
    for (int k = 0; k <= 200; ++k) {
        double x = two_pi * k / 200;
        char line[120];
        std::snprintf(line, sizeof line, "%.6f,%.6f,%.6f,%.6f\n", x, w.at("v(p0)", x), w.at("v(p4)", x), w.at(ground_column(), x));
        out << line;
    }
    if (!out) throw std::runtime_error("cannot write " + path.string());
}

int ring_main(const Options& options) {
    options.only({"band", "vctrl", "kicks", "noise-points", "charge-scale", "zero-check", "f0-guess", "reuse"});
    set_reuse(options.has("reuse"));
    if (options.work.empty()) throw std::runtime_error("--work is required");
    fs::path work = fs::absolute(options.work);
    fs::create_directories(work);
    int band = options.integer("band", -1);
    double vctrl = options.number("vctrl");
    int kicks = options.integer("kicks", 30);
    int points = options.integer("noise-points", 16);
    double scale = options.number("charge-scale", 1.0);
    if (band < 0 || band > 15) throw std::runtime_error("--band must be 0 to 15");
    if (!(vctrl > 0 && vctrl < 1)) throw std::runtime_error("--vctrl must be between 0 and 1 V");
    if (kicks < 20 || kicks > 50) throw std::runtime_error("--kicks must be 20 to 50 (full-charge kicks of one transient)");
    if (points < 8) throw std::runtime_error("--noise-points must be 8 or more");
    auto includes = include_lines(options.header, options.netlists);
    double cpu = 0;

    // Operating point and free run
    auto state = operating_point(work, includes, band, vctrl, &cpu);
    OscillatorDeck base;
    base.band = band;
    base.vctrl = vctrl;
    base.initial = start_lines(state, vctrl);
    // Place the kicks from a short free run, or from the given frequency at an unknown phase
    Waveforms w;
    if (options.has("f0-guess")) {
        double f0 = options.number("f0-guess");
        if (!(f0 > 1e9 && f0 < 1e10)) throw std::runtime_error("--f0-guess must be between 1 and 10 GHz");
        w.period = 1 / f0;
        w.reference = start_time;
    } else {
        w = free_run(work, includes, base, 0.25e-9, cpu);
        std::cerr << "ring_free: period " << fmt(w.period * 1e12) << " ps" << std::endl;
    }

    // Kicks on p0, p4 and vgnd, about 2.6 % of the ring nodes' q_max and 2.5 % of vgnd's
    // The halving check is set by the edge fit's noise, not by the ring. On the ring with
    // gate-capacitance loads it read 13.7, 10.1 and 7.2 % on p4 at tt with ring-node kicks
    // of 0.42, 0.6 and 0.9 fC, while Gamma_rms moved 0.1 %.
    int ground_kicks = std::max(3, static_cast<int>(std::lround(kicks / 9.0)));
    int node_kicks = (kicks - ground_kicks) / 2;
    std::vector<NodeSpec> nodes{{"p0", "p0", "v(p0)", 0.9e-15, 1.75, kicks - ground_kicks - node_kicks, 2},
                                {"p4", "p4", "v(p4)", 0.9e-15, 1.75, node_kicks, 2},
                                {"vgnd", ring_ground, ground_column(), 20e-15, 2.25, ground_kicks, 1}};
    auto plan = plan_kicks(nodes, w, scale);
    auto run = kick_run(work, "ring_kicks", includes, base, nodes, plan, w, cpu);
    const auto& lead = run.lead;
    double period = run.fit.period;

    std::string run_label = "ISF tool ring, schematic transistors, band " + std::to_string(band) + ", vctrl " + fmt(vctrl) + " V";
    std::printf("# Estimates from charge kicks and .noise on the schematic ring with its PLL loads (%s).\n", run_label.c_str());
    std::printf("# p0 and p4 stand for the eight ring nodes: p1 to p3 repeat p0 and p5 to p7 repeat p4, each 45 degrees later.\n");
    std::printf("# vgnd is the ring's virtual ground; its q_max is its capacitance times the swing of p0.\n");
    std::fflush(stdout);

    // Gamma of each node
    std::vector<std::vector<IsfPoint>> g(nodes.size()), gamma(nodes.size());
    std::vector<double> qmax(nodes.size());
    double worst_linearity = 0;
    std::string worst_node;
    for (std::size_t n = 0; n < nodes.size(); ++n) {
        const auto& column = nodes[n].column;
        bool ground = nodes[n].name == "vgnd";
        std::vector<double> caps;
        for (std::size_t k = 0; k < plan.size(); ++k)
            if (plan[k].node == static_cast<int>(n) && !plan[k].half) caps.push_back(plan[k].charge / run.kicks[k].step);
        double cap = median(caps);
        if (!(cap > 0)) throw std::runtime_error(nodes[n].name + ": the kicks' steps give a capacitance of " + fmt(cap * 1e15) +
                                                 " fF; the kick's sign or its node is wrong");
        qmax[n] = cap * lead.swing(ground ? "v(p0)" : column);
        std::vector<double> slopes, values;
        for (std::size_t k = 0; k < plan.size(); ++k) {
            if (plan[k].node != static_cast<int>(n) || plan[k].half) continue;
            double gk = run.kicks[k].dphi / plan[k].charge;
            g[n].push_back({run.kicks[k].phase, gk});
            gamma[n].push_back({run.kicks[k].phase, gk * qmax[n]});
            slopes.push_back(lead.slope(column, run.kicks[k].phase));
            values.push_back(gk * qmax[n]);
        }
        auto sorted = periodic(gamma[n]);
        double peak = 0;
        for (const auto& p : sorted) peak = std::max(peak, std::abs(p.gamma));
        std::vector<double> full, half;
        for (std::size_t k = 1; k < plan.size(); ++k) {
            if (plan[k].node != static_cast<int>(n) || !plan[k].half) continue;
            half.push_back(run.kicks[k].dphi / plan[k].charge * qmax[n]);
            full.push_back(run.kicks[k - 1].dphi / plan[k - 1].charge * qmax[n]);
        }
        double lin = linearity_pct(full, half, peak);
        if (lin > worst_linearity) worst_linearity = lin, worst_node = nodes[n].name;
        std::cerr << nodes[n].name << ": C " << fmt(cap * 1e15) << " fF, kick " << fmt(100 * nodes[n].charge * scale / qmax[n])
                  << " % of q_max, linearity " << fmt(lin) << " %" << std::endl;

        // A ring node's Gamma follows its slope; a charge into vgnd slows every stage
        if (!ground) {
            double r = check_isf_sign(nodes[n].name, values, slopes);
            std::cerr << nodes[n].name << ": Gamma against dV/dt correlates at " << fmt(r) << std::endl;
        } else if (!(gamma_dc(gamma[n]) < 0)) {
            throw std::runtime_error("vgnd: Gamma_dc is " + fmt(gamma_dc(gamma[n])) +
                                     ", but a charge into the virtual ground must delay the ring; the kick's sign is flipped");
        }

        std::string source = run_label + ", " + std::to_string(nodes[n].kicks) + " kicks on " + nodes[n].name;
        print_estimate("gamma_rms_" + nodes[n].name, gamma_rms(gamma[n]), source);
        print_estimate("gamma_dc_" + nodes[n].name, gamma_dc(gamma[n]), source);
        print_estimate("qmax_fc_" + nodes[n].name, qmax[n] * 1e15,
                       source + ", C from the kicks' steps times the swing of " + (ground ? "p0" : nodes[n].name));
        write_csv(work / ("isf_" + nodes[n].name + ".csv"), gamma[n], lead, column);
    }
    write_waveform(work / "waveform.csv", lead);
    print_estimate("linearity_pct", worst_linearity, run_label + ", half-charge kicks against full, largest on " + worst_node);
    print_estimate("f0_ghz", 1e-9 / period, run_label + ", edge fit of the kick run");
    print_estimate("edge_residual_fs", run.fit.residual_rms * 1e15, run_label + ", rms residual of the edge fit");

    // Noise floor of the method
    if (options.has("zero-check")) {
        auto zero_plan = plan;
        for (auto& kick : zero_plan) kick.charge = 0;
        double zero_cpu = 0;
        auto zero = kick_run(work, "ring_zero", includes, base, nodes, zero_plan, w, zero_cpu, run.fit.tau);
        std::printf("zero_check_cpu_s = %.1f  # ngspice CPU of the zero-charge run, not in cpu_s\n", zero_cpu);
        for (std::size_t n = 0; n < nodes.size(); ++n) {
            double sum = 0;
            int count = 0;
            for (std::size_t k = 0; k < plan.size(); ++k)
                if (plan[k].node == static_cast<int>(n) && !plan[k].half) {
                    double floor_gamma = zero.kicks[k].dphi / plan[k].charge * qmax[n];
                    sum += floor_gamma * floor_gamma;
                    ++count;
                }
            print_estimate("floor_gamma_rms_" + nodes[n].name, std::sqrt(sum / count),
                           run_label + ", zero-charge kicks at the same times, read as if they had the full charge");
        }
    }

    // Phase noise by source
    auto sets = noise_run(work, includes, band, vctrl, lead, points, cpu);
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
    if (worst_linearity > linearity_bound_pct)
        throw std::runtime_error("kicks are not linear: " + fmt(worst_linearity) + " % between full and half charge on " +
                                 worst_node + ", bound " + fmt(linearity_bound_pct) + " %");
    return 0;
}

const bool registered = register_command(
    {"ring", "ring --band B --vctrl V [--kicks K (30, 20 to 50)] [--noise-points M (16)] [--charge-scale S] [--zero-check] [--f0-guess HZ] [--reuse]",
     ring_main});

}  // namespace

}  // namespace roavel::isf
