// Parameter file reading and the program's exit codes
#include <cmath>
#include <fstream>
#include <sstream>
#include <sys/wait.h>

#include "check.h"
#include "params.h"

using namespace roavel;

namespace {

const std::string kCases = "tests/cases/";
const std::string kProgram = "build/model/roavel_model";

std::string nominal_text() {
    std::ifstream file(kCases + "model_nominal.txt");
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string replace(std::string text, const std::string& from, const std::string& to) {
    size_t at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("no '" + from + "' in the nominal set");
    return text.replace(at, from.size(), to);
}

void refused(const std::string& text, const std::string& expected, const std::string& label) {
    try {
        parse_params(text, "case");
        check(false, label + ": accepted");
    } catch (const ParamError& error) {
        std::string message = error.what();
        check(message.find(expected) != std::string::npos, label + ": " + message);
    }
}

int exit_code(const std::string& arguments) {
    int status = std::system((kProgram + " " + arguments + " >/dev/null 2>&1").c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

}  // namespace

int main() {
    std::cout << "params: the nominal set reads and interpolates" << std::endl;
    std::string text = nominal_text();
    Params p = parse_params(text, "nominal");
    check_near(p.ring_hz(8, 0.325), 4e9, 1e-12, "band 8 at 0.325 V");
    check_near(p.ring_hz(8, 0.300), 3.96e9, 1e-12, "band 8 at 0.300 V, between levels");
    check_near(p.ring_hz(8, 0.500), 4.28e9, 1e-12, "band 8 beyond the table, on the end slope");
    check_near(p.ring_slope(8, 0.31), 1.6e9, 1e-9, "Kvco of band 8");
    check_near(p.up_a(14, 0.3), 64e-6, 1e-12, "up current at a measured code");
    check_near(p.up_a(7, 0.3), 32e-6, 1e-5, "up current between measured codes");
    check_near(p.dn_a(2, 0.3), 2 * 64e-6 / 14, 1e-5, "down current between codes 1 and 3");
    check(p.up_a(0, 0.3) == 0, "code 0 carries no current");
    check_near(p.dn_a(14, 0.1), 32e-6, 1e-5, "down current halves at half the lowest level");
    check(p.dn_a(14, -0.05) == 0, "no down current below 0 V");
    check_near(p.up_a(14, 0.60), 16e-6, 1e-5, "up current tapers above the table");
    check(p.up_a(14, 0.70) == 0 && p.up_a(14, 0.45) == p.up_a(14, 0.40), "up current ends at 0.65 V");

    std::cout << "params: bad sets are refused with the line named" << std::endl;
    refused(replace(text, "loop_delay_s 100e-12\n", ""), "missing key loop_delay_s", "missing key");
    refused(text + "pump_gain 3\n", ":45: pump_gain: unknown key", "unknown key");
    refused(replace(text, "r_ohm 7000", "r_ohm 7k"), ":4: r_ohm: '7k' is not a number", "not a number");
    refused(replace(text, "c1_f 30e-12", "c1_f nan"), "c1_f: 'nan' is not finite", "not finite");
    refused(replace(text, "3.96e+09\nring_band 6", "\nring_band 6"), "ring_band: has 6 frequencies for 7",
            "ring line one short");
    refused(replace(text, "pump_up 3 ", "pump_up 3 1e-6 "), "pump_up: has 7 currents for 6", "pump line one long");
    refused(replace(text, "ring_band 9 ", "ring_band 8 "), "band 8 repeats", "band repeated");
    refused(replace(text, "pump_dn 14 ", "pump_dn 13 "), "pump_dn code 14 is missing", "required code missing");
    refused(text + "r_ohm 7000\n", "r_ohm: repeats line 4", "key repeated");
    refused(replace(text, "r_ohm 7000", "r_ohm -7000"), "r_ohm: must be positive", "negative resistor");
    refused(replace(text, "ring_vctrl 0.200 0.225", "ring_vctrl 0.225 0.200"), "levels must rise", "levels out of order");
    refused(replace(text, "pump_vctrl 0.20", "pump_vctrl 0.00"), "pump_vctrl: levels must be above 0 V", "pump level at 0 V");

    std::cout << "params: bad net charge tables are refused" << std::endl;
    refused(replace(text, "pfd_charge_c_n16 -6.4e-16 0 6.4e-16\n", ""), "missing key pfd_charge_c_n16",
            "missing rate table");
    refused(replace(text, "pfd_charge_skew_s -10e-12 0 10e-12\n", ""), "missing key pfd_charge_skew_s",
            "missing skews");
    refused(replace(text, "pfd_charge_c_n14 -5.48571e-16 0 ", "pfd_charge_c_n14 -5.48571e-16 "),
            ":42: pfd_charge_c_n14: has 2 charges for 3 pfd_charge_skew_s skews", "rate table one short");
    refused(replace(text, "pfd_charge_c_n18 -6.85714e-16 0 ", "pfd_charge_c_n18 -6.85714e-16 0 0 "),
            "pfd_charge_c_n18: has 4 charges for 3", "rate table one long");
    refused(replace(text, "pfd_charge_c_n16 -6.4e-16 0 ", "pfd_charge_c_n16 -6.4e-16 nan "),
            "pfd_charge_c_n16: 'nan' is not finite", "charge not finite");
    refused(replace(text, "pfd_charge_c_n16 -6.4e-16 0 ", "pfd_charge_c_n16 -6.4e-16 0.5f "),
            "pfd_charge_c_n16: '0.5f' is not a number", "charge garbled");
    refused(replace(text, "pfd_charge_skew_s -10e-12 0 10e-12", "pfd_charge_skew_s -10e-12 10e-12 0"),
            "pfd_charge_skew_s: levels must rise strictly", "skews out of order");
    refused(replace(text, "pfd_charge_skew_s -10e-12 0 10e-12", "pfd_charge_skew_s 1e-12 5e-12 10e-12"),
            "pfd_charge_skew_s: skews must span zero", "skews all positive");
    refused(replace(text, "pfd_charge_skew_s -10e-12 0 10e-12", "pfd_charge_skew_s 0"),
            "pfd_charge_skew_s: needs at least two levels", "a single skew");
    refused(text + "pfd_charge_c_n16 0 0 0\n", "pfd_charge_c_n16: repeats line 43", "rate table repeated");
    refused(text + "pfd_charge_c_n15 0 0 0\n", "pfd_charge_c_n15: unknown key", "table of a rate that is not made");

    std::cout << "params: a step file may leave out the start-up keys, a full file may not" << std::endl;
    std::string step_text = text;
    for (const std::string line : {"vpre_v 0.325\n", "bias_start_s 80e-9\n"}) step_text = replace(step_text, line, "");
    Params s = parse_params(step_text, "step", Use::Step);
    check(std::isnan(s.vpre_v) && std::isnan(s.bias_start_s), "the left-out start-up keys read as NaN");
    check_near(s.ring_hz(8, 0.325), 4e9, 1e-12, "the rest of the step file reads as in the full set");
    refused(step_text, "missing key vpre_v", "a full read of a step file");
    try {
        parse_params(replace(text, "loop_delay_s 100e-12\n", ""), "step", Use::Step);
        check(false, "a step file without loop_delay_s: accepted");
    } catch (const ParamError& error) {
        check(std::string(error.what()).find("missing key loop_delay_s") != std::string::npos,
              std::string("a step file without loop_delay_s: ") + error.what());
    }

    try {
        parse_params(replace(step_text, "pfd_charge_c_n18 -6.85714e-16 0 6.85714e-16\n", ""), "step", Use::Step);
        check(false, "a step file without pfd_charge_c_n18: accepted");
    } catch (const ParamError& error) {
        check(std::string(error.what()).find("missing key pfd_charge_c_n18") != std::string::npos,
              std::string("a step file without pfd_charge_c_n18: ") + error.what());
    }

    std::cout << "params: the program exits 2 on a bad or missing file" << std::endl;
    for (const std::string name : {"model_bad_missing_key", "model_bad_unknown_key", "model_bad_table_length",
                                   "model_bad_number", "model_bad_charge_table"})
        check(exit_code("report --params " + kCases + name + ".txt") == 2, name + " exits 2");
    check(exit_code("report --params " + kCases + "model_no_such_file.txt") == 2, "a missing file exits 2");
    check(exit_code("report") == 2, "a missing option exits 2");
    check(exit_code("logic --params-dir " + kCases + "no_such_folder") == 2, "the logic bench without its sets exits 2");
    check(exit_code("step --params " + kCases + "model_nominal.txt --divide 15 --band 8 --code 14 --vc1 0.325"
                    " --vctrl 0.325 --ref-first-s 1e-9 --fb-first-s 1e-9 --cycles 10 --out /dev/null") == 2,
          "a divide of 15 exits 2");
    check(exit_code("step --params " + kCases + "model_nominal.txt --divide 16 --band 8 --code 14 --vc1 0.325"
                    " --vctrl 0.325 --ref-first-s 1e-9 --fb-first-s 1e-9 --cycles 10 --out /dev/null") == 0,
          "a good step run exits 0");

    return finish("test_params");
}
