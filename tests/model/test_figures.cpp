// Settling time and the worst over rates
#include <cmath>
#include <limits>

#include "analysis.h"
#include "check.h"

using namespace roavel;

namespace {

// Reference edges every 4 ns with an error that decays from 100 ps with a 400 ns time constant
std::vector<Loop::PhaseError> decaying(double sign, int cycles) {
    std::vector<Loop::PhaseError> errors;
    for (int k = 0; k < cycles; ++k) {
        double t = k * 4e-9;
        errors.push_back({t, sign * 100e-12 * std::exp(-t / 400e-9)});
    }
    return errors;
}

RateFigures rate(int divide, double bandwidth, double peaking, double lock, bool after) {
    RateFigures f;
    f.divide = divide;
    f.bandwidth_hz = bandwidth;
    f.peaking_db = peaking;
    f.settling = {lock, true};
    f.locked_after_settle = after;
    return f;
}

}  // namespace

int main() {
    std::cout << "figures: settling of a known decay" << std::endl;
    // 100 ps e^(-t/400 ns) falls to 10 ps at 400 ns ln 10 = 921 ns, so the first edge inside is 924 ns
    for (double sign : {1.0, -1.0}) {
        Settling s = find_settling(decaying(sign, 2500), 10e-6, 1e-6);
        check_near(s.time_s, 924e-9, 1e-9, sign > 0 ? "positive decay" : "negative decay");
        check(s.settled, "settled well before the end");
    }

    std::cout << "figures: a late excursion, a gap or a short record is not settled early" << std::endl;
    auto errors = decaying(1, 2500);
    errors[2000].error = -10.5e-12;
    check_near(find_settling(errors, 10e-6, 1e-6).time_s, 2001 * 4e-9, 1e-9, "excursion at edge 2000");
    errors[2000].error = std::numeric_limits<double>::quiet_NaN();
    check_near(find_settling(errors, 10e-6, 1e-6).time_s, 2001 * 4e-9, 1e-9, "missing feedback edge at 2000");
    errors[2400].error = 11e-12;
    check(!find_settling(errors, 10e-6, 1e-6).settled, "an excursion within the margin is not settled");
    check(!find_settling(decaying(1, 100), 0.4e-6, 0.1e-6).settled, "a record that never settles");

    std::cout << "figures: static offset over the last microsecond" << std::endl;
    {
        // -3 ps on the last 250 edges and +40 ps before them, with one missing edge inside
        std::vector<Loop::PhaseError> record;
        for (int k = 0; k < 2500; ++k) record.push_back({k * 4e-9, k < 2250 ? 40e-12 : -3e-12});
        record[2400].error = std::numeric_limits<double>::quiet_NaN();
        check_near(static_offset(record, 10e-6, 1e-6) / 1e-12, -3, 1e-9, "offset of the tail in ps");
        record.back().error = 3e-12;
        check_near(static_offset(record, 10e-6, 1e-6) / 1e-12, -3 + 6.0 / 249, 1e-9, "one edge of +3 ps in the tail");
        check(std::isnan(static_offset(record, 20e-6, 1e-6)), "no edge in the span gives NaN");
    }

    std::cout << "figures: the worst of the rates, in both orders" << std::endl;
    std::vector<RateFigures> rates = {rate(14, 8e6, 0.9, 2.1e-6, true), rate(16, 12e6, 0.5, 2.6e-6, false),
                                      rate(18, 6e6, 1.1, 1.9e-6, true)};
    for (int order = 0; order < 2; ++order) {
        Summary s = summarize(rates);
        std::string label = order ? " (reversed)" : "";
        check_near(s.bandwidth_min_hz, 6e6, 1e-12, "lowest bandwidth" + label);
        check_near(s.bandwidth_max_hz, 12e6, 1e-12, "highest bandwidth" + label);
        check_near(s.peaking_db, 1.1, 1e-12, "worst peaking" + label);
        check_near(s.lock_time_s, 2.6e-6, 1e-12, "longest lock time" + label);
        check(!s.locked_after_settle, "one rate locked early" + label);
        std::swap(rates.front(), rates.back());
    }

    std::cout << "figures: a rate without a bandwidth fails" << std::endl;
    rates[1].bandwidth_hz = std::numeric_limits<double>::quiet_NaN();
    bool refused = false;
    try {
        summarize(rates);
    } catch (const std::runtime_error&) {
        refused = true;
    }
    check(refused, "NaN bandwidth is refused");

    return finish("test_figures");
}
