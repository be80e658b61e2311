// ISF tool
#include <exception>
#include <iostream>

#include "cli.h"

using namespace roavel::isf;

namespace {

void usage() {
    std::cerr << "usage: roavel_isf COMMAND --header FILE --netlist FILE [--netlist FILE ...] --work DIR [options]\n";
    for (const auto& command : commands()) std::cerr << "  " << command.usage << "\n";
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2 || std::string(argv[1]) == "help" || std::string(argv[1]) == "--help") {
        usage();
        return argc < 2 ? 2 : 0;
    }
    try {
        Options options = parse_options(argc, argv);
        for (const auto& command : commands())
            if (command.name == options.command) return command.run(options);
        std::cerr << "roavel_isf: unknown command '" << options.command << "'\n";
        usage();
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "roavel_isf " << argv[1] << ": FAILED: " << error.what() << std::endl;
        return 1;
    }
}
