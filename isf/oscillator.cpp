// Ring with its PLL loads, as a deck
#include "oscillator.h"

#include <cstdio>
#include <regex>
#include <sstream>

#include "ngspice.h"

namespace roavel::isf {

namespace {

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

void band_sources(std::ostringstream& out, int band) {
    for (int bit = 0; bit < 4; ++bit) {
        int on = (band >> bit) & 1;
        out << "vb" << bit << " b" << bit << "_src 0 {" << on << "*vdd}\n";
        out << "rb" << bit << " b" << bit << "_src b" << bit << " 1k\n";
    }
}

}  // namespace

std::string oscillator_deck(const std::string& title, const std::vector<std::string>& includes,
                            const OscillatorDeck& deck) {
    if (deck.band < 0 || deck.band > 15) throw SimError("band " + std::to_string(deck.band) + " is outside 0 to 15");
    if (deck.lane_supply.empty()) throw SimError("the phase buffers need a supply node");
    std::ostringstream out;
    out << "* " << title << "\n";
    for (const auto& line : includes) out << line << "\n";

    out << "\n* supplies and static controls\n";
    out << "vddq vddq 0 {vdd}\nvddl vddl 0 {vdd_lane}\nven en_src 0 {vdd}\nren en_src en 1k\n";
    band_sources(out, deck.band);
    out << "vhold hold_src 0 0\nrhold hold_src hold 1k\n";
    // Start the supplies at their level, because under uic the tracking capacitor on vddq
    // would keep the charge of a 0 V supply and lift vtrk near 1 V as the supply steps up.
    out << ".ic v(vddq)={vdd} v(" << deck.lane_supply << ")=" << deck.lane_level << " v(en)={vdd}\n";

    out << "\n* control voltage through the filter resistor\n";
    out << "vtune tune 0 " << number(deck.vctrl) << "\nrtune tune vctrl {7e3*rscale}\n";

    out << "\n* ring, first divider, phase buffers and sampler clock loads as in the PLL\n";
    out << oscillator_instance << " vddq " << deck.lane_supply << " 0 en vctrl b0 b1 b2 b3 hold nbias pbias vpre";
    out << " p0 p1 p2 p3 p4 p5 p6 p7\n+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap ckdiv2 ckdiv2b ring_pll_loads\n";

    if (!deck.extra.empty()) {
        out << "\n* measurement stimulus\n";
        for (const auto& line : deck.extra) out << line << "\n";
    }

    out << "\n* start from unequal node pairs, with the bias and ring legs at their operating point\n";
    for (const auto& line : deck.initial) out << line << "\n";

    out << "\n.option method=trap reltol=1e-4\n";
    out << ".tran 1p " << number(deck.tstop) << " 0 " << number(deck.tmax) << " uic\n";
    out << "\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n";
    for (const auto& line : deck.control) out << line << "\n";
    out << "rusage all\nquit\n.endc\n.end\n";
    return out.str();
}

std::map<std::string, double> operating_point(const std::filesystem::path& folder,
                                              const std::vector<std::string>& includes, int band, double vctrl,
                                              double* cpu_s) {
    std::ostringstream out;
    out << "* Bias and ring legs operating point\n";
    for (const auto& line : includes) out << line << "\n";
    out << "vddq vddq 0 {vdd}\nven en_src 0 {vdd}\nren en_src en 1k\nvhold hold_src 0 {vdd}\nrhold hold_src hold 1k\n";
    band_sources(out, band);
    out << "vvctrl vctrl 0 " << number(vctrl) << "\n";
    out << "xbias vddq 0 en nbias pbias vpre bias\n";
    out << "xring vddq 0 vctrl b0 b1 b2 b3 nbias hold vtrk p0 p1 p2 p3 p4 p5 p6 p7 tap ring\n";
    // Take the tracking preset from the copy's diode with hold high, then hold vtrk there with hold low
    out << "vtrack_set vtrk_set 0 0\nrtrack_set vtrk_set vtrk 1e15\n";
    out << "xtrack vddq 0 vctrl vpre hold nbias vtrk track\n";
    out << ".option reltol=1e-4\n.control\nop\nlet preset = v(xring.xlegs.pcopy)\nalter vtrack_set dc = preset\n"
        << "alter rtrack_set = 1e-3\nalter vhold dc = 0\nop\nrusage all\nprint all\nquit\n.endc\n.end\n";
    auto result = run_deck(folder, "ring_op", out.str());
    if (cpu_s) *cpu_s += result.cpu_s;

    std::map<std::string, double> state;
    static const std::regex line(R"((^|\n)\s*([A-Za-z0-9_.]+)\s*=\s*([-+0-9.eE]+)\s*(?=\n|$))");
    static const std::regex legs(R"(xring\.x[^.]+\..*)");
    for (auto it = std::sregex_iterator(result.log.begin(), result.log.end(), line); it != std::sregex_iterator(); ++it) {
        std::string name = (*it)[2];
        for (auto& c : name) c = std::tolower(static_cast<unsigned char>(c));
        if (name == "nbias" || name == "pbias" || name == "vpre" || name == "vtrk" || name.rfind("xbias.", 0) == 0 ||
            name.rfind("xtrack.", 0) == 0 || std::regex_match(name, legs))
            state[name] = std::stod((*it)[3]);
    }
    for (const char* needed : {"nbias", "pbias", "vpre", "vtrk", "xtrack.ct"})
        if (!state.count(needed)) throw SimError(std::string("operating point gave no ") + needed + "\n" + tail(result.log));
    bool legs_found = false;
    for (const auto& [name, value] : state) legs_found |= name.rfind("xring.", 0) == 0;
    if (!legs_found) throw SimError("operating point gave no node of the ring's leg bias\n" + tail(result.log));
    return state;
}

std::vector<std::string> start_lines(const std::map<std::string, double>& state, double vctrl) {
    std::vector<std::string> lines{".ic v(vctrl)=" + number(vctrl) + " v(p0)=0 v(p4)={vdd}"};
    for (const auto& [name, value] : state) {
        // Keep the bias outputs at the top, since they are ports of the instance
        std::string node;
        if (name == "nbias" || name == "pbias" || name == "vpre")
            node = name;
        else if (name == "vtrk" || name.rfind("xbias.", 0) == 0 || name.rfind("xring.", 0) == 0 ||
                 name.rfind("xtrack.", 0) == 0)
            node = oscillator_instance + "." + name;
        else
            throw SimError("operating point node " + name + " is neither a port nor inside the ring with its loads");
        char text[200];
        std::snprintf(text, sizeof text, ".ic v(%s)=%.6f", node.c_str(), value);
        lines.push_back(text);
    }
    return lines;
}

}  // namespace roavel::isf
