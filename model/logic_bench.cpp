// Self-checking logic bench around the model
#include "logic_bench.h"

#include <algorithm>
#include <cmath>
#include <functional>
#include <sstream>
#include <vector>

#include "report.h"

namespace roavel {

namespace {

constexpr double kLockLimit = 3e-6;
constexpr double kCalFailLimit = 2e-6;
constexpr double kOffFrequency = 0.007;

enum State { kBias = 0, kSearch, kGainUp, kGainDown, kDivide, kClose, kLock, kFail };
const char* const kStateNames[] = {"bias", "search", "gain_up", "gain_down", "divide", "close", "lock", "fail"};

class Bench {
public:
    explicit Bench(std::ostream& out) : out_(out) {}

    void expect(const std::string& name, bool ok, const std::string& detail) {
        out_ << (ok ? "pass  " : "FAIL  ") << name << ": " << detail << std::endl;
        if (!ok) misses_.push_back(name + ": " + detail);
    }

    int finish() {
        out_ << "failures = " << misses_.size() << std::endl;
        for (const std::string& miss : misses_) out_ << "failed " << miss << std::endl;
        return 0;
    }

private:
    std::ostream& out_;
    std::vector<std::string> misses_;
};

std::string us(double seconds) {
    std::ostringstream text;
    text.precision(4);
    text << seconds / 1e-6 << " us";
    return text.str();
}

// Run to t_end, calling observe after every rising reference edge
void run_observed(Session& session, double t_end, const std::function<void()>& observe) {
    while (session.loop.time() < t_end) {
        session.run_until(std::min(session.loop.next_ref_rise() + 1e-12, t_end));
        observe();
    }
}

// Settling of the phase error counted from t_from
Settling settling_since(const Loop& loop, double t_from) {
    std::vector<Loop::PhaseError> errors;
    for (const auto& error : loop.phase_errors())
        if (error.ref >= t_from) errors.push_back(error);
    Settling settling = find_settling(errors, loop.time(), kSettledMargin);
    settling.time_s -= t_from;
    return settling;
}

// Forced-up (or forced-down) control voltage at the calibration code
double forced_vctrl(const Params& p, bool up) {
    double v = p.vpre_v;
    for (int iteration = 0; iteration < 50; ++iteration) {
        double amp = up ? p.up_a(3, v) : -p.dn_a(3, v);
        v = p.vpre_v + amp * (p.r_ohm + p.hold_ohm);
    }
    return v;
}

// Every rate locks from reset at this parameter set
void lock_every_rate(Bench& bench, const Params& p) {
    for (int divide : kDivides) {
        RateFigures f = lock_from_reset(p, divide);
        std::string name = "lock_" + p.corner + "_n" + std::to_string(divide);
        std::ostringstream detail;
        detail << "band " << f.band << ", code " << f.code << ", "
               << (f.settling.settled ? "settled at " + us(f.settling.time_s) : std::string("not settled")) << ", "
               << (f.locked_rise_s < 0 ? std::string("locked never") : "locked at " + us(f.locked_rise_s));
        bool ok = !f.cal_fail && f.settling.settled && f.locked_at_end && f.settling.time_s <= kLockLimit &&
                  f.locked_after_settle;
        if (f.cal_fail) detail << ", cal_fail";
        if (f.settling.time_s > kLockLimit) detail << ", later than 3 us";
        if (!f.locked_after_settle) detail << ", locked not after the phase settled";
        bench.expect(name, ok, detail.str());
    }
}

// Earliest start of a count: 64 cycles, and the bias running with C1 within 1 % of its step
double earliest_count(const Params& p) { return std::max(64 / p.ref_hz, p.bias_start_s + 5 * p.preset_tau_s); }

// The first count starts after the bias wait
void bias_wait(Bench& bench, const Params& p) {
    Session session(p);
    double search_start = -1;
    run_observed(session, 2e-6, [&] {
        if (search_start < 0 && session.controller.state() == kSearch) search_start = session.loop.time();
    });
    bench.expect("bias_wait_" + p.corner, search_start >= earliest_count(p),
                 "band search starts at " + (search_start < 0 ? std::string("never") : us(search_start)) +
                     ", bias and preset ready at " + us(earliest_count(p)));
}

// Scale the ring so that a band's forced frequency sits at the target times (1 + offset)
void reach_case(Bench& bench, const Params& base, bool top, double offset, bool reachable, const std::string& name) {
    Params p = base;
    int divide = top ? 18 : 14;
    int band = top ? 15 : 0;
    double target = divide * p.ref_hz;
    p.scale_ring(target * (1 + offset) / p.ring_hz(band, forced_vctrl(p, top)));

    Session session(p);
    session.write(kRate, rate_code(divide));
    double fail_time = -1;
    bool hold_fell = false;
    run_observed(session, 6e-6, [&] {
        const Controls& c = session.loop.controls();
        if (c.cal_fail && fail_time < 0) fail_time = session.loop.time();
        hold_fell = hold_fell || !c.hold;
    });
    const Loop& loop = session.loop;
    bool ever_locked = last_locked_rise(loop.changes()) >= 0;

    std::ostringstream detail;
    detail << "band " << loop.controls().band << " forced " << (top ? "up" : "down") << " at "
           << (1 + offset) << " of " << target / 1e9 << " GHz";
    if (reachable) {
        Settling settling = settling_since(loop, 0);
        detail << ", cal_fail " << loop.controls().cal_fail << ", settled at " << us(settling.time_s)
               << ", locked " << loop.controls().locked;
        bench.expect(name, fail_time < 0 && loop.controls().band == band && loop.controls().locked &&
                               settling.settled && settling.time_s <= kLockLimit,
                     detail.str());
    } else {
        detail << ", cal_fail at " << (fail_time < 0 ? std::string("never") : us(fail_time))
               << ", locked " << (ever_locked ? "rose" : "never") << ", hold " << (hold_fell ? "fell" : "high");
        bench.expect(name, fail_time > 0 && fail_time <= kCalFailLimit && !ever_locked && !hold_fell,
                     detail.str());
    }
}

// Run to lock at N = 16, then hold the ring off frequency
void off_frequency(Bench& bench, const Params& p) {
    Session session(p);
    session.run_until(4e-6);
    bool locked_before = session.loop.controls().locked;
    double t_hold = session.loop.time();
    session.loop.hold_vco(16 * p.ref_hz * (1 - kOffFrequency));

    double lol_time = -1;
    bool locked_after = false;
    run_observed(session, t_hold + 2e-6, [&] {
        const Controls& c = session.loop.controls();
        if (c.lol && lol_time < 0) lol_time = session.loop.time();
        if (lol_time >= 0) locked_after = locked_after || c.locked;
    });
    const Controls& c = session.loop.controls();
    std::ostringstream detail;
    detail << "locked before " << locked_before << ", lol after " << (lol_time < 0 ? "never" : us(lol_time - t_hold))
           << ", locked at the end " << c.locked;
    bench.expect("off_frequency_0.7pct", locked_before && lol_time > 0 && lol_time - t_hold <= 1e-6 && !c.locked &&
                                             !locked_after && c.lol,
                 detail.str());
}

// With relock set, loss of lock restarts the sequence and the loop locks again
void relock(Bench& bench, const Params& p) {
    Session session(p);
    session.write(kControl, 1);
    session.run_until(4e-6);
    bool locked_before = session.loop.controls().locked;
    session.loop.hold_vco(16 * p.ref_hz * (1 - kOffFrequency));

    // Release the ring once the sequence is back at the bias step
    double restart = -1, search = -1;
    run_observed(session, session.loop.time() + 7e-6, [&] {
        if (restart < 0 && session.loop.controls().hold) {
            restart = session.loop.time();
            session.loop.hold_vco(std::nullopt);
        }
        if (restart > 0 && search < 0 && session.controller.state() == kSearch) search = session.loop.time();
    });
    double wait = search - restart;
    const Loop& loop = session.loop;
    Settling settling = settling_since(loop, std::max(restart, 0.0));
    double rise = last_locked_rise(loop.changes());

    std::ostringstream detail;
    detail << "locked before " << locked_before;
    if (restart < 0)
        detail << ", no restart";
    else
        detail << ", restart at " << us(restart) << ", settled " << us(settling.time_s) << " after it, locked again "
               << (rise > restart ? us(rise - restart) : "never") << " after it, band search "
               << (search > 0 ? us(wait) : std::string("never")) << " after it";
    bench.expect("relock", locked_before && restart > 0 && settling.settled && settling.time_s <= kLockLimit &&
                               loop.controls().locked && rise > restart && rise - restart >= settling.time_s &&
                               search > 0 && wait >= earliest_count(p),
                 detail.str());
}

// Write and read back every writable register, then check the overrides
void registers(Bench& bench, const Params& p) {
    Session session(p);
    session.run_until(20e-9);

    // Read the reset values first
    const int reset_values[][2] = {{kRate, 1}, {kControl, 0}, {kBandOverride, 0x08}, {kCodeOverride, 0x0e}};
    std::ostringstream reset_detail;
    bool reset_ok = true;
    for (const auto& value : reset_values) {
        int read = session.read(value[0]);
        reset_ok = reset_ok && read == value[1];
        reset_detail << "0x" << std::hex << value[0] << " reads 0x" << read << std::dec << "; ";
    }
    bench.expect("register_reset_values", reset_ok, reset_detail.str());

    struct Access {
        int address;
        int write;
        int read;
        const char* what;
    };
    const std::vector<Access> accesses = {
        {kRate, 0, 0, "rate 14"},           {kRate, 2, 2, "rate 18"},
        {kRate, 3, 2, "rate code 3 ignored"}, {kRate, 1, 1, "rate 16"},
        {kControl, 1, 1, "relock set"},     {kControl, 0, 0, "relock clear"},
        {kControl, 2, 0, "restart bit reads 0"},
        {kBandOverride, 0x85, 0x85, "band override 5"}, {kBandOverride, 0x0a, 0x0a, "band 10, override off"},
        {kCodeOverride, 0x9f, 0x9f, "code override 31"}, {kCodeOverride, 0x01, 0x01, "code 1, override off"},
        {kCodeOverride, 0xe3, 0x83, "code override bits 6:5 read 0"},
    };
    bool all = true;
    std::ostringstream detail;
    for (const Access& access : accesses) {
        session.write(access.address, access.write);
        int read = session.read(access.address);
        if (read != access.read) {
            all = false;
            detail << access.what << " read " << read << " for " << access.read << "; ";
        }
    }
    bench.expect("register_readback", all, all ? std::to_string(accesses.size()) + " writes read back" : detail.str());

    // Override with the band nearest 4 GHz at the preset and a code two steps above the nominal gain
    int band = 0, code = 1;
    for (int b = 1; b < kBands; ++b)
        if (std::abs(p.ring_hz(b, p.vpre_v) - 16 * p.ref_hz) < std::abs(p.ring_hz(band, p.vpre_v) - 16 * p.ref_hz))
            band = b;
    for (int k = 2; k <= kMaxCode; ++k)
        if (std::abs(lock_point(p, band, k, 16).loop.gain_hz() - kNominalGainHz) <
            std::abs(lock_point(p, band, code, 16).loop.gain_hz() - kNominalGainHz))
            code = k;
    code = std::min(code + 2, kMaxCode);
    session.write(kBandOverride, 0x80 | band);
    session.write(kCodeOverride, 0x80 | code);
    session.write(kControl, 2);
    double restart = session.loop.time();
    bool obeyed = true;
    bool searched = false;
    run_observed(session, restart + 5e-6, [&] {
        const Controls& c = session.loop.controls();
        obeyed = obeyed && c.band == band && c.icp == code;
        int state = session.controller.state();
        searched = searched || state == kSearch || state == kGainUp || state == kGainDown;
    });
    const Controls& c = session.loop.controls();
    Settling settling = settling_since(session.loop, restart);
    std::ostringstream override_detail;
    override_detail << "band " << c.band << ", code " << c.icp << (obeyed ? " throughout" : ", not throughout")
                    << (searched ? ", search or gain ran" : "") << ", settled " << us(settling.time_s)
                    << ", locked " << c.locked;
    bench.expect("band_code_override", obeyed && !searched && c.locked && settling.settled, override_detail.str());

    // Status and read-only registers follow the outputs
    int status = session.read(kStatus);
    bool match = session.read(kBand) == c.band && session.read(kCode) == c.icp && ((status >> 4) & 1) == c.locked &&
                 ((status >> 5) & 1) == c.lol && ((status >> 6) & 1) == c.cal_fail && (status & 7) == kLock;
    bench.expect("status_registers", match, "status " + std::to_string(status) + ", band " +
                                                std::to_string(session.read(kBand)) + ", code " +
                                                std::to_string(session.read(kCode)));
}

// The chosen code follows the two calibration counts
void calibration_code(Bench& bench, const Params& p) {
    for (int divide : kDivides) {
        Session session(p);
        if (divide != 16) session.write(kRate, rate_code(divide));
        session.run_until(3e-6);
        int up = session.read(kUpCountLow) | session.read(kUpCountHigh) << 8;
        int down = session.read(kDownCountLow) | session.read(kDownCountHigh) << 8;
        int difference = up - down;
        int expected = difference > 0 ? std::clamp(int(std::lround(34.0 * divide / difference)), 1, 31) : -1;
        int code = session.loop.controls().icp;
        bench.expect("calibration_code_n" + std::to_string(divide), code == expected && session.read(kCode) == code,
                     "up " + std::to_string(up) + ", down " + std::to_string(down) + ", code " +
                         std::to_string(code) + " for " + std::to_string(expected));
    }
}

// Reset in the middle of a step; the sequence must restart and lock
void reset_during(Bench& bench, const Params& p, int state) {
    Session session(p);
    double reached = -1;
    run_observed(session, 4e-6, [&] {
        if (reached < 0 && session.controller.state() == state) reached = session.loop.time();
    });
    std::string name = std::string("reset_in_") + kStateNames[state];
    if (reached < 0) {
        bench.expect(name, false, "the step was never reached");
        return;
    }

    // Re-run to about the middle of the step, then reset for two cycles
    const double cycles_into[] = {32, 10, 40, 40, 2, 125, 20};
    Session run(p);
    double into = cycles_into[state];
    run.run_until(reached + into / p.ref_hz);
    run.reset(2 / p.ref_hz);
    double release = run.loop.time();
    Controls after = run.loop.controls();
    bool clean = run.controller.state() == kBias && after.hold && !after.locked && !after.lol && !after.cal_fail &&
                 !after.fup && !after.fdn;
    run.run_until(release + 6e-6);

    const Loop& loop = run.loop;
    Settling settling = settling_since(loop, release);
    double rise = last_locked_rise(loop.changes());
    std::ostringstream detail;
    detail << "reset at " << us(reached + into / p.ref_hz) << ", " << (clean ? "clean restart" : "outputs not at reset")
           << ", settled " << us(settling.time_s) << " and locked " << (rise > release ? us(rise - release) : "never")
           << " after release";
    bench.expect(name, clean && settling.settled && settling.time_s <= kLockLimit && loop.controls().locked &&
                           rise - release >= settling.time_s,
                 detail.str());
}

}  // namespace

int run_logic_bench(const std::string& params_dir, std::ostream& out) {
    std::vector<Params> sets;
    for (const char* corner : {"tt", "ss", "ff"}) sets.push_back(read_params(params_dir + "/params_" + corner + ".txt"));
    const Params& typical = sets.front();
    Bench bench(out);

    out << "logic: every rate at every parameter set" << std::endl;
    for (const Params& p : sets) lock_every_rate(bench, p);

    out << "logic: bias wait at every parameter set" << std::endl;
    for (const Params& p : sets) bias_wait(bench, p);

    out << "logic: reach and calibration failure at tt" << std::endl;
    reach_case(bench, typical, true, -0.05, false, "unreachable_top");
    reach_case(bench, typical, true, 0.005, true, "reach_top_inside");
    reach_case(bench, typical, true, -0.005, false, "reach_top_outside");
    reach_case(bench, typical, false, -0.005, true, "reach_bottom_inside");
    reach_case(bench, typical, false, 0.005, false, "reach_bottom_outside");

    out << "logic: loss of lock and relock at tt" << std::endl;
    off_frequency(bench, typical);
    relock(bench, typical);

    out << "logic: registers, calibration code and overrides at tt" << std::endl;
    registers(bench, typical);
    calibration_code(bench, typical);

    out << "logic: reset in the middle of each step at tt" << std::endl;
    for (int state : {kBias, kSearch, kGainUp, kGainDown, kDivide, kClose, kLock}) reset_during(bench, typical, state);

    return bench.finish();
}

}  // namespace roavel
