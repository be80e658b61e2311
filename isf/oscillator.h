// Ring with its PLL loads, as a deck
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace roavel::isf {

// The ring as in the PLL: bias block, ring, divide-by-2 on the tap, eight phase buffers,
// each with four sampler clock loads, vctrl through the filter resistor (7 kOhm x rscale)
// from a source at `vctrl`, hold low, band bits through 1 kOhm. Nodes at the top level:
// vddq, vddl, vctrl, p0..p7, ck0..ck7, tap, ckdiv2, ckdiv2b; the ring's virtual ground is
// xring.vgnd.
struct OscillatorDeck {
    int band = 0;
    double vctrl = 0.325;
    // Supply node of each phase buffer; a caller that pulses one buffer's supply names
    // its own node here and adds its source in `extra`.
    std::vector<std::string> buffer_supply = std::vector<std::string>(8, "vddl");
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
// p0 = 0, p4 = vdd (a .param of the header).
std::vector<std::string> start_lines(const std::map<std::string, double>& state, double vctrl);

}  // namespace roavel::isf
