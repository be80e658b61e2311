// Supply impulse response and its jitter prediction
#include <algorithm>
#include <cmath>

#include "cases.h"
#include "check.h"
#include "edges.h"
#include "supply.h"

using namespace roavel::isf;

namespace {

std::vector<ImpulseSample> read_response(const std::string& name) {
    std::vector<ImpulseSample> out;
    for (const auto& p : read_isf_case(name)) out.push_back({p.phase, 0, p.gamma});
    return out;
}

// A rising edge with a tanh shape crossing 0.35 V at `at`, sampled every `step`
void tanh_edge(double at, double step, std::vector<double>& t, std::vector<double>& v) {
    for (int k = 0; k < 40; ++k) {
        t.push_back(k * step);
        v.push_back(0.35 + 0.35 * std::tanh((t.back() - at) / 3e-12));
    }
}

}  // namespace

int main() {
    constexpr double period = 250e-12;

    std::cout << "supply: pulse pairs tile one period" << std::endl;
    auto pulses = pulse_pairs(1e-9, period, 25, 10e-3);
    check(pulses.size() == 50, "50 pulses from 25 pairs");
    check_near(pulses[0].width * 1e12, 10, 1e-9, "width of period / 25 in ps");
    check(pulses[0].amplitude > 0 && pulses[1].amplitude < 0, "each pair is + then -");
    check_near((pulses[1].start - pulses[0].start) * 1e12, 500, 1e-9, "the - pulse two periods after the + (ps)");
    check_near((pulses[2].start - pulses[0].start) * 1e12, 1010, 1e-9, "next pair four periods and one width later (ps)");
    check_near(pulses[0].area() * 1e15, 100, 1e-9, "area is amplitude x width (mV fs)");
    check(throws_with([&] { pulse_pairs(0, period, 2, 1e-3); }, "three"), "two pairs are refused");
    auto source = pulse_source("vp", "vddlp", 0.665, {{1e-9, 10e-12, 1e-2}}, 1e-12);
    check(source.find("vp vddlp 0 pwl(") == 0 && source.find("0.675") != std::string::npos, "PWL source at level plus pulse");
    check(throws_with([] { pulse_source("vp", "n", 0.7, {{1e-9, 10e-12, 1e-2}}, 20e-12); }, "ramps"),
          "a ramp longer than the width is refused");

    std::cout << "supply: refined crossings of an edge that spans a few samples" << std::endl;
    std::vector<double> t, v;
    tanh_edge(20.3e-12, 1.25e-12, t, v);
    auto linear = crossings(t, v, 0.5, Edge::rising);
    auto refined = refined_crossings(t, v, 0.5, true, 0);
    double exact = 20.3e-12 + 3e-12 * std::atanh(0.15 / 0.35);
    check(refined.size() == 1 && std::abs(refined[0] - exact) < 10e-15, "cubic crossing within 10 fs");
    check(std::abs(linear[0] - exact) > 3 * std::abs(refined[0] - exact), "the linear crossing is three times further off");
    check(refined_crossings(t, v, 0.5, false, 0).empty(), "a rising edge gives no falling crossing");

    std::cout << "supply: delays against the ring node, and a swapped edge" << std::endl;
    std::vector<double> node, pin, early;
    for (int n = 0; n < 10; ++n) {
        node.push_back(1e-9 + n * period);
        pin.push_back(node.back() + 15e-12);
        early.push_back(node.back() - 10e-12);
    }
    auto measured = edge_delays(node, pin);
    check(measured.delays.size() == 10 && std::abs(measured.delays[3] - 15e-12) < 1e-18, "delay of 15 ps");
    check(throws_with([&] { edge_delays(node, early); }, "half a period"), "a pin that leads its node fails");

    std::cout << "supply: impulse response from + and - pulses, with an artefact common to both" << std::endl;
    pulses = pulse_pairs(1e-9 + 7e-12, period, 25, 10e-3);
    node.clear(), pin.clear();
    auto first_edge = [](double tau) { return tau < 40e-12 ? 3.0 : -0.2; };  // s per V s
    auto second_edge = [](double tau) { return tau < 300e-12 ? -0.5 : 0.1; };
    for (int n = 0; n < 120; ++n) node.push_back(1e-9 + n * period + 30e-12);
    for (double edge : node) pin.push_back(edge + 15e-12);
    std::vector<double> moved(pin);
    for (const auto& p : pulses) {
        std::size_t k = std::upper_bound(pin.begin(), pin.end(), p.start) - pin.begin();
        moved[k] += first_edge(pin[k] - p.centre()) * p.area() + 40e-15;
        moved[k + 1] += second_edge(pin[k + 1] - p.centre()) * p.area() - 25e-15;
    }
    auto samples = impulse_response(pulses, edge_delays(node, moved));
    double worst = 0;
    for (const auto& s : samples) {
        double truth = s.tau < period ? first_edge(s.tau) : second_edge(s.tau);
        worst = std::max(worst, std::abs(s.h - truth));
    }
    check(samples.size() == 50 && worst < 1e-6, "h of the first and second edges at every tau, the common offsets cancelled");
    check(samples.front().tau < samples.back().tau && samples.back().tau > period, "samples sorted by tau over two periods");
    double area = 0;
    for (const auto& s : samples) area += s.h * pulses[0].width;
    check_near(area * 1e9, (3.0 * 40e-12 - 0.2 * 210e-12 - 0.5 * 50e-12 + 0.1 * 200e-12) * 1e9, 0.02,
               "the samples' sum is the response's area (ps/mV)");
    std::vector<SupplyPulse> swapped(pulses);
    std::swap(swapped[0], swapped[1]);
    check(throws_with([&] { impulse_response(swapped, edge_delays(node, moved)); }, "pairs"),
          "a pair that starts with its - pulse fails");

    std::cout << "supply: transfer and jitter of a known box response" << std::endl;
    auto box = read_response("supply_box_response.txt");
    double width = 10e-12;
    check_near(std::abs(transfer(box, width, 10e6)) * 1e9, 0.12, 1e-4, "|H| at 10 MHz is the box's area (ps/mV)");
    check_near(jitter_pp(box, width, 10e-3, 10e6) * 1e12, 2.4, 1e-4, "2.4 ps pp for 10 mV peak (2 A |H|)");
    check_near(std::abs(transfer(box, width, 1e9)) * 1e9, 0.04 * (1 + 2 * std::cos(2 * M_PI * 1e9 * 10e-12)), 1e-6,
               "|H| at 1 GHz (ps/mV)");
    check_near(std::arg(transfer(box, width, 1e9)), -2 * M_PI * 1e9 * 20e-12, 1e-6, "phase at 1 GHz lags by the box's centre");
    std::vector<ImpulseSample> negative(box);
    for (auto& s : negative) s.h = -s.h;
    check_near(std::arg(transfer(negative, width, 10e6)), M_PI - 2 * M_PI * 10e6 * 20e-12, 1e-4,
               "a sign flip turns the phase by pi");
    check(throws_with([] { read_response("supply_box_garbled.txt"); }, "bad line"), "a garbled response file fails");
    check(throws_with([] { read_response("supply_box_missing.txt"); }, "missing"), "a missing response file fails");

    std::cout << "supply: sweep and ring shift" << std::endl;
    auto sweep = log_sweep(10e6, 1e9, 30);
    check(sweep.size() == 61 && sweep.front() == 10e6 && std::abs(sweep.back() - 1e9) < 1, "61 points from 10 MHz to 1 GHz");
    std::vector<double> shifts;
    for (const auto& p : pulses) shifts.push_back(0.02 * p.area());
    check_near(ring_sensitivity(pulses, shifts), 0.02, 1e-9, "ring shift per pulse area");
    return finish("supply");
}
