// Oscillator deck of the ISF tool
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "cases.h"
#include "check.h"
#include "ngspice.h"
#include "oscillator.h"

using namespace roavel::isf;

namespace {

int count_of(const std::string& text, const std::string& part) {
    int count = 0;
    for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++count;
    return count;
}

// Ports of ring_pll_loads as its .subckt line names them, vss as ground
std::string chain_ports() {
    std::ifstream in("benches/loads/ring_pll_loads.sp");
    if (!in) throw std::runtime_error("benches/loads/ring_pll_loads.sp is missing (run from the top folder)");
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string word, name, ports;
        words >> word >> name;
        if (word != ".subckt" || name != "ring_pll_loads") continue;
        while (words >> word) ports += " " + (word == "vss" ? std::string("0") : word);
        return ports;
    }
    throw std::runtime_error("benches/loads/ring_pll_loads.sp has no .subckt ring_pll_loads");
}

// Nodes of the deck's xosc line with its continuation, up to the subcircuit's name
std::string instance_nodes(const std::string& text) {
    auto at = text.find("\nxosc ");
    if (at == std::string::npos) return "";
    auto end = text.find(" ring_pll_loads\n", at);
    if (end == std::string::npos) return "";
    std::string nodes = text.substr(at + 5, end - at - 5);
    for (auto cut = nodes.find("\n+"); cut != std::string::npos; cut = nodes.find("\n+")) nodes.erase(cut, 2);
    return nodes;
}

}  // namespace

int main() {
    std::cout << "oscillator: the deck holds the ring with its PLL loads once" << std::endl;
    OscillatorDeck deck;
    deck.band = 5;
    std::string text = oscillator_deck("Ring", {".include header.sp"}, deck);
    check(count_of(text, "ring_pll_loads\n") == 1, "one instance of ring_pll_loads");
    check(text.find("\nxosc vddq vddl 0 en vctrl b0 b1 b2 b3 hold nbias pbias vpre p0 p1 p2 p3 p4 p5 p6 p7\n"
                    "+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap ckdiv2 ckdiv2b ring_pll_loads\n") != std::string::npos,
          "ports in the order of the subcircuit, buffers on vddl");
    check(instance_nodes(text) == chain_ports(), "the instance's nodes are the ports of benches/loads/ring_pll_loads.sp");
    check(count_of(text, "phase_buffer") == 0 && count_of(text, "sampler_clock_load") == 0 &&
              count_of(text, "\nxring ") == 0,
          "no block of the chain is written out");
    check(ring_ground == "xosc.xring.vgnd", "the virtual ground sits under the instance: " + ring_ground);

    std::cout << "oscillator: a pulsed lane supply goes to the vddl port" << std::endl;
    deck.lane_supply = "vddlp";
    text = oscillator_deck("Ring", {}, deck);
    check(text.find("\nxosc vddq vddlp 0 en ") != std::string::npos, "buffers and loads on vddlp");
    deck.lane_supply.clear();
    check(throws_with([&] { oscillator_deck("Ring", {}, deck); }, "supply"), "an empty supply node fails");

    std::cout << "oscillator: start lines place the operating point under the instance" << std::endl;
    std::map<std::string, double> state{{"nbias", 0.3}, {"vpre", 0.325}, {"xbias.n1", 0.41}, {"xring.xlegs.nf", 0.27}};
    auto lines = start_lines(state, 0.31);
    std::vector<std::string> expected{".ic v(vctrl)=0.31 v(p0)=0 v(p4)={vdd}", ".ic v(nbias)=0.300000",
                                      ".ic v(vpre)=0.325000", ".ic v(xosc.xbias.n1)=0.410000",
                                      ".ic v(xosc.xring.xlegs.nf)=0.270000"};
    check(lines == expected, "bias outputs at the top, bias and leg nodes under xosc");
    for (const auto& line : lines) std::cout << "         " << line << std::endl;
    state["tap"] = 0.35;
    check(throws_with([&] { start_lines(state, 0.31); }, "tap"), "a node outside the chain fails and is named");

    return finish("test_oscillator");
}
