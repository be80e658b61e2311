// Ring with its PLL loads, as a deck
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace roavel::isf {

// Instance of ring_pll_loads (benches/loads/ring_pll_loads.sp) in the oscillator deck, and
// the ring's virtual ground under it
inline const std::string oscillator_instance = "xosc";
inline const std::string ring_ground = oscillator_instance + ".xring.vgnd";

// The ring as in the PLL, one instance of ring_pll_loads: bias block, ring, divide-by-2 on
// the tap, eight phase buffers, each with four sampler clock loads. vctrl comes through the
// filter resistor (7 kOhm x rscale) from a source at `vctrl`, hold is low and the band bits
// come through 1 kOhm. Nodes at the top level: vddq, vddl, vctrl, nbias, pbias, vpre,
// p0..p7, ck0..ck7, tap, ckdiv2, ckdiv2b.
struct OscillatorDeck {
    int band = 0;
    double vctrl = 0.325;
    // Supply node of the phase buffers and their loads; a caller that pulses it names its
    // own node here and adds its source in `extra`.
    std::string lane_supply = "vddl";
    std::string lane_level = "{vdd_lane}";  // its level at the start
    std::vector<std::string> extra;    // lines after the blocks (sources, probes)
    std::vector<std::string> initial;  // .ic lines
    std::vector<std::string> control;  // lines of the .control block, before `quit`
    double tstop = 5e-9;
    double tmax = 1.25e-12;
};

// Deck text: title, include lines (header and netlists), the circuit, .tran with trap
// integration and uic, and the control block.
std::string oscillator_deck(const std::string& title, const std::vector<std::string>& includes,
                            const OscillatorDeck& deck);

// Operating point of the bias block and the ring's legs with vctrl held at `vctrl`
// (benches/decks/loop_op.sp). Returns node voltages by lower-case name: nbias, pbias,
// vpre, xbias.*, and xring.x*.* (the legs' filter and mirrors). The ring's own nodes are
// left to the start from unequal pairs. Throws SimError if the run fails or gives none of them.
std::map<std::string, double> operating_point(const std::filesystem::path& folder,
                                              const std::vector<std::string>& includes, int band, double vctrl,
                                              double* cpu_s = nullptr);

// .ic lines that start the oscillator: the operating point, vctrl and the unequal pair
// p0 = 0, p4 = vdd (a .param of the header). Nodes inside the bias block and the ring
// are placed under the instance. Throws SimError for any other node.
std::vector<std::string> start_lines(const std::map<std::string, double>& state, double vctrl);

}  // namespace roavel::isf
