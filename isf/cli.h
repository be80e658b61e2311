// Command line of roavel_isf
#pragma once

#include <map>
#include <string>
#include <vector>

namespace roavel::isf {

// Options of one command. Every option is `--name value`; `--netlist` may repeat, and a
// name followed by another option or by nothing is a flag with the value "1".
struct Options {
    std::string command;
    std::string header;
    std::vector<std::string> netlists;
    std::string work;
    std::map<std::string, std::string> values;

    bool has(const std::string& name) const;
    std::string text(const std::string& name, const std::string& fallback) const;
    double number(const std::string& name) const;  // required
    double number(const std::string& name, double fallback) const;
    int integer(const std::string& name, int fallback) const;

    // Throw std::runtime_error on an option that is not in `known`.
    void only(const std::vector<std::string>& known) const;
};

Options parse_options(int argc, char** argv);

// A command of the tool. A command's source file registers itself with a static
//   const bool registered = register_command({"name", "usage", run});
// and isf/isf.mk links every isf/*.cpp into the tool.
struct Command {
    std::string name;
    std::string usage;
    int (*run)(const Options&);
};
bool register_command(const Command& command);
const std::vector<Command>& commands();

// Print one figure as an estimate: "name = value  # estimate, source".
void print_estimate(const std::string& name, double value, const std::string& source);

}  // namespace roavel::isf
