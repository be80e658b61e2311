// Test checks
#pragma once

#include <cmath>
#include <cstdlib>
#include <iostream>
#include <string>

inline int& failures() {
    static int count = 0;
    return count;
}

inline void check(bool ok, const std::string& what) {
    std::cout << (ok ? "  pass  " : "  FAIL  ") << what << std::endl;
    if (!ok) ++failures();
}

inline void check_near(double value, double expected, double relative, const std::string& what) {
    bool ok = std::isfinite(value) && std::abs(value - expected) <= relative * std::abs(expected);
    check(ok, what + ": " + std::to_string(value) + " against " + std::to_string(expected));
}

inline int finish(const std::string& name) {
    std::cout << name << ": " << failures() << " failed" << std::endl;
    return failures() ? 1 : 0;
}
