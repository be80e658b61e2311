// Roavel loop model
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>

#include "analysis.h"
#include "logic_bench.h"
#include "report.h"

namespace {

using roavel::ParamError;

const char* kUsage =
    "usage: roavel_model report --params FILE [--noise FILE [--phase-noise-csv FILE]]\n"
    "       roavel_model step --params FILE --divide N --band B --code C --vc1 V --vctrl V\n"
    "                         --ref-first-s T0 --fb-first-s T1 --cycles K --out FILE.csv\n"
    "       roavel_model logic --params-dir DIR\n";

struct Usage : std::invalid_argument {
    using std::invalid_argument::invalid_argument;
};

std::map<std::string, std::string> options(int argc, char** argv, std::initializer_list<const char*> allowed,
                                           std::initializer_list<const char*> optional = {}) {
    std::map<std::string, std::string> out;
    for (int k = 2; k < argc; k += 2) {
        std::string name = argv[k];
        bool known = false;
        for (const char* option : allowed) known = known || name == option;
        for (const char* option : optional) known = known || name == option;
        if (!known) throw Usage("unknown option " + name);
        if (k + 1 >= argc) throw Usage(name + " needs a value");
        if (out.count(name)) throw Usage(name + " is given twice");
        out[name] = argv[k + 1];
    }
    for (const char* option : allowed)
        if (!out.count(option)) throw Usage(std::string("missing ") + option);
    return out;
}

double number(const std::map<std::string, std::string>& given, const std::string& name) {
    const std::string& text = given.at(name);
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
        throw Usage(name + " takes a number, not '" + text + "'");
    return value;
}

int integer(const std::map<std::string, std::string>& given, const std::string& name) {
    double value = number(given, name);
    if (value != std::floor(value)) throw Usage(name + " takes an integer, not '" + given.at(name) + "'");
    return int(value);
}

int step(int argc, char** argv) {
    auto given = options(argc, argv, {"--params", "--divide", "--band", "--code", "--vc1", "--vctrl",
                                      "--ref-first-s", "--fb-first-s", "--cycles", "--out"});
    roavel::Params params = roavel::read_params(given["--params"], roavel::Use::Step);
    roavel::StepSetup setup;
    setup.divide = integer(given, "--divide");
    setup.band = integer(given, "--band");
    setup.code = integer(given, "--code");
    setup.vc1 = number(given, "--vc1");
    setup.vctrl = number(given, "--vctrl");
    setup.ref_first_s = number(given, "--ref-first-s");
    setup.fb_first_s = number(given, "--fb-first-s");
    setup.cycles = integer(given, "--cycles");

    roavel::StepRun run = roavel::run_step(params, setup);

    std::ofstream out(given["--out"]);
    if (!out) throw std::runtime_error(given["--out"] + " cannot be written");
    out.precision(12);
    out << "cycle,ref_edge_s,phase_error_ps\n";
    for (size_t k = 0; k < run.errors.size(); ++k)
        out << k << "," << run.errors[k].ref << "," << run.errors[k].error / 1e-12 << "\n";
    if (!out) throw std::runtime_error(given["--out"] + " was not written");
    std::cout << "step: " << run.errors.size() << " cycles written to " << given["--out"] << "\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::string command = argc > 1 ? argv[1] : "";
    try {
        if (command == "report") {
            auto given = options(argc, argv, {"--params"}, {"--noise", "--phase-noise-csv"});
            roavel::Params params = roavel::read_params(given["--params"]);
            if (!given.count("--noise")) {
                if (given.count("--phase-noise-csv")) throw Usage("--phase-noise-csv needs --noise");
                return roavel::print_report(params, std::cout);
            }
            roavel::NoiseInputs noise = roavel::read_noise(given["--noise"]);
            std::string csv = given.count("--phase-noise-csv") ? given["--phase-noise-csv"] : "";
            return roavel::print_report(params, noise, csv, std::cout);
        }
        if (command == "step") return step(argc, argv);
        if (command == "logic") {
            auto given = options(argc, argv, {"--params-dir"});
            return roavel::run_logic_bench(given["--params-dir"], std::cout);
        }
        std::cerr << kUsage;
        return 2;
    } catch (const ParamError& error) {
        std::cerr << "roavel_model: " << error.what() << "\n";
        return 2;
    } catch (const std::invalid_argument& error) {
        std::cerr << "roavel_model: " << error.what() << "\n" << kUsage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "roavel_model: simulation failed: " << error.what() << "\n";
        return 1;
    }
}
