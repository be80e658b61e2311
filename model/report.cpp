// Lock from reset at each rate
#include "report.h"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <stdexcept>
#include <string>

namespace roavel {

RateFigures lock_from_reset(const Params& params, int divide) {
    Session session(params);
    if (divide != 16) session.write(kRate, rate_code(divide));
    session.run_until(kRunLength);

    const Loop& loop = session.loop;
    const Controls& controls = loop.controls();
    if (!std::isfinite(loop.filter_state().vctrl) || !std::isfinite(loop.filter_state().vc1))
        throw std::runtime_error("the filter state is not finite");

    RateFigures f;
    f.divide = divide;
    f.band = controls.band;
    f.code = controls.icp;
    f.cal_fail = controls.cal_fail;
    f.point = lock_point(params, f.band, f.code, divide);
    f.gain_error_pct = 100 * (f.point.loop.gain_hz() / kNominalGainHz - 1);
    f.bandwidth_hz = f.point.loop.bandwidth_hz();
    f.peaking_db = f.point.loop.peaking_db();
    f.settling = find_settling(loop.phase_errors(), loop.time(), kSettledMargin);
    if (!f.settling.settled) f.settling.time_s = kRunLength;
    f.locked_at_end = controls.locked;
    f.locked_rise_s = last_locked_rise(loop.changes());
    f.locked_after_settle = f.settling.settled && f.locked_at_end && f.locked_rise_s >= f.settling.time_s;
    return f;
}

int print_report(const Params& params, std::ostream& out) {
    std::vector<RateFigures> rates;
    for (int divide : kDivides) rates.push_back(lock_from_reset(params, divide));

    Summary worst = summarize(rates);

    out << std::setprecision(6);
    out << "bandwidth_min_mhz = " << worst.bandwidth_min_hz / 1e6 << "\n";
    out << "bandwidth_max_mhz = " << worst.bandwidth_max_hz / 1e6 << "\n";
    out << "peaking_db = " << worst.peaking_db << "\n";
    out << "lock_time_us = " << worst.lock_time_s / 1e-6 << "\n";
    out << "locked_after_settle = " << (worst.locked_after_settle ? 1 : 0) << "\n";
    for (const RateFigures& f : rates) {
        std::string n = "_n" + std::to_string(f.divide);
        out << "band" << n << " = " << f.band << "\n";
        out << "code" << n << " = " << f.code << "\n";
        out << "cal_fail" << n << " = " << (f.cal_fail ? 1 : 0) << "\n";
        out << "lock_vctrl_v" << n << " = " << f.point.vctrl << "\n";
        out << "kvco_ghz_per_v" << n << " = " << f.point.kvco_hz_per_v / 1e9 << "\n";
        out << "icp_ua" << n << " = " << f.point.icp_a / 1e-6 << "\n";
        out << "gain_error_pct" << n << " = " << f.gain_error_pct << "\n";
        out << "bandwidth_mhz" << n << " = " << f.bandwidth_hz / 1e6 << "\n";
        out << "peaking_db" << n << " = " << f.peaking_db << "\n";
        out << "lock_time_us" << n << " = " << f.settling.time_s / 1e-6 << "\n";
        out << "settled" << n << " = " << (f.settling.settled ? 1 : 0) << "\n";
        out << "locked_rise_us" << n << " = " << f.locked_rise_s / 1e-6 << "\n";
        out << "locked_after_settle" << n << " = " << (f.locked_after_settle ? 1 : 0) << "\n";
    }
    return 0;
}

}  // namespace roavel
