// Case files of the ISF tests
#pragma once

#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "gamma.h"

inline std::string case_path(const std::string& name) { return "tests/cases/" + name; }

inline std::string read_case(const std::string& name) {
    std::ifstream in(case_path(name));
    if (!in) throw std::runtime_error("case file " + case_path(name) + " is missing (run from the top folder)");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

inline std::vector<roavel::isf::IsfPoint> read_isf_case(const std::string& name) {
    std::istringstream in(read_case(name));
    std::vector<roavel::isf::IsfPoint> points;
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream words(line);
        roavel::isf::IsfPoint p{};
        if (!(words >> p.phase >> p.gamma)) throw std::runtime_error("bad line in " + name + ": " + line);
        points.push_back(p);
    }
    return points;
}

template <typename F>
bool throws_with(F&& action, const std::string& fragment) {
    try {
        action();
    } catch (const std::exception& error) {
        std::string text = error.what();
        bool ok = text.find(fragment) != std::string::npos;
        std::cout << "         message: " << text.substr(0, text.find('\n')) << std::endl;
        return ok;
    }
    return false;
}
