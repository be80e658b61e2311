// Command line of roavel_isf
#include "cli.h"

#include <cmath>
#include <cstdio>
#include <iostream>
#include <stdexcept>

namespace roavel::isf {

bool Options::has(const std::string& name) const { return values.count(name) > 0; }

std::string Options::text(const std::string& name, const std::string& fallback) const {
    auto it = values.find(name);
    return it == values.end() ? fallback : it->second;
}

namespace {

double to_number(const std::string& name, const std::string& text) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value))
        throw std::runtime_error("--" + name + " needs a number, not '" + text + "'");
    return value;
}

}  // namespace

double Options::number(const std::string& name) const {
    auto it = values.find(name);
    if (it == values.end()) throw std::runtime_error("--" + name + " is required");
    return to_number(name, it->second);
}

double Options::number(const std::string& name, double fallback) const {
    auto it = values.find(name);
    return it == values.end() ? fallback : to_number(name, it->second);
}

int Options::integer(const std::string& name, int fallback) const {
    double value = number(name, fallback);
    if (value != std::floor(value)) throw std::runtime_error("--" + name + " needs a whole number");
    return static_cast<int>(value);
}

void Options::only(const std::vector<std::string>& known) const {
    for (const auto& [name, value] : values) {
        bool found = false;
        for (const auto& k : known) found |= k == name;
        if (!found) throw std::runtime_error("unknown option --" + name + " for " + command);
    }
}

Options parse_options(int argc, char** argv) {
    Options options;
    if (argc < 2) throw std::runtime_error("no command given");
    options.command = argv[1];
    for (int k = 2; k < argc; ++k) {
        std::string arg = argv[k];
        if (arg.rfind("--", 0) != 0 || arg.size() < 3) throw std::runtime_error("unexpected argument '" + arg + "'");
        std::string name = arg.substr(2);
        std::string value = "1";
        if (k + 1 < argc && std::string(argv[k + 1]).rfind("--", 0) != 0) value = argv[++k];
        if (name == "header") options.header = value;
        else if (name == "netlist") options.netlists.push_back(value);
        else if (name == "work") options.work = value;
        else if (options.values.count(name)) throw std::runtime_error("--" + name + " given twice");
        else options.values[name] = value;
    }
    return options;
}

namespace {

std::vector<Command>& registry() {
    static std::vector<Command> list;
    return list;
}

}  // namespace

bool register_command(const Command& command) {
    registry().push_back(command);
    return true;
}

const std::vector<Command>& commands() { return registry(); }

void print_estimate(const std::string& name, double value, const std::string& source) {
    std::printf("%s = %.6g  # estimate, %s\n", name.c_str(), value, source.c_str());
    std::fflush(stdout);
}

}  // namespace roavel::isf
