// Lock from reset at each rate
#include "report.h"

#include <algorithm>
#include <fstream>
#include <cmath>
#include <iomanip>
#include <stdexcept>
#include <sstream>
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
    f.static_offset_s = static_offset(loop.phase_errors(), loop.time(), kSettledMargin);
    f.locked_at_end = controls.locked;
    f.locked_rise_s = last_locked_rise(loop.changes());
    f.locked_after_settle = f.settling.settled && f.locked_at_end && f.locked_rise_s >= f.settling.time_s;
    return f;
}

namespace {

std::vector<RateFigures> lock_all(const Params& params) {
    std::vector<RateFigures> rates;
    for (int divide : kDivides) rates.push_back(lock_from_reset(params, divide));
    return rates;
}

void print_lock(const std::vector<RateFigures>& rates, std::ostream& out) {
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
        out << "static_offset_ps" << n << " = " << f.static_offset_s / 1e-12 << "\n";
        out << "locked_rise_us" << n << " = " << f.locked_rise_s / 1e-6 << "\n";
        out << "locked_after_settle" << n << " = " << (f.locked_after_settle ? 1 : 0) << "\n";
    }
}

// The noise file must come from the lock point that the model finds
void check_lock(const RateFigures& f, const RateNoise& noise) {
    if (noise.band != f.band || noise.code != f.code || std::abs(noise.vctrl - f.point.vctrl) > 2e-3) {
        std::ostringstream message;
        message << "noise inputs of N = " << f.divide << " were measured at band " << noise.band << ", code "
                << noise.code << ", vctrl " << noise.vctrl << " V, but the model locks at band " << f.band
                << ", code " << f.code << ", vctrl " << f.point.vctrl << " V";
        throw ParamError(message.str());
    }
}

}  // namespace

int print_report(const Params& params, std::ostream& out) {
    print_lock(lock_all(params), out);
    return 0;
}

int print_report(const Params& params, const NoiseInputs& noise, const std::string& csv_path, std::ostream& out) {
    if (noise.corner != params.corner)
        throw ParamError("the noise inputs are of corner " + noise.corner + ", the parameters of " + params.corner);
    std::vector<RateFigures> rates = lock_all(params);
    for (const RateFigures& f : rates) check_lock(f, noise.rates.at(f.divide));
    print_lock(rates, out);
    print_noise(params, rates, noise, csv_path, out);
    return 0;
}

void print_noise(const Params& params, const std::vector<RateFigures>& rates, const NoiseInputs& noise,
                 const std::string& csv_path, std::ostream& out) {
    std::vector<LoopNoise> loops;
    std::vector<std::vector<double>> jitter;
    std::vector<double> totals;
    for (const RateFigures& f : rates) {
        loops.emplace_back(f.point.loop, params.ref_hz, params.pfd_reset_s, noise, noise.rates.at(f.divide));
        jitter.push_back(loops.back().jitter_s());
        totals.push_back(total_s(jitter.back()));
        for (double j : jitter.back())
            if (!std::isfinite(j)) throw std::runtime_error("the jitter of N = " + std::to_string(f.divide) + " is not finite");
    }
    size_t worst = worst_index(totals);

    // Figures
    out << "rj_rms_ps is an estimate: the linear loop at each rate's lock point shapes device noise from "
           ".noise and the ring's ISF, integrated from 100 kHz to 125 MHz\n";
    out << "rj_rms_ps = " << totals[worst] / 1e-12 << "\n";
    out << "rj_worst_divide = " << rates[worst].divide << "\n";
    for (size_t r = 0; r < rates.size(); ++r) {
        std::string n = "_n" + std::to_string(rates[r].divide);
        out << "rj_rms_ps" << n << " = " << totals[r] / 1e-12 << "\n";
        out << "ring_free_dbc_hz_1mhz" << n << " = " << dbc_hz(loops[r].ring_free_running(1e6)) << "\n";
        double sum = 0;
        for (double s : loops[r].spectrum(1e6)) sum += s;
        out << "phase_noise_dbc_hz_1mhz" << n << " = " << dbc_hz(sum) << "\n";
    }

    // Share table
    const std::vector<std::string>& names = loops.front().sources();
    auto row = [&](const std::string& label, const std::vector<std::string>& cells) {
        std::ostringstream line;
        line << "  " << std::left << std::setw(18) << label;
        for (const std::string& cell : cells) line << std::setw(22) << cell;
        std::string text = line.str();
        out << text.substr(0, text.find_last_not_of(' ') + 1) << "\n";
    };
    auto format = [](double ps, double pct) {
        std::ostringstream cell;
        cell << std::fixed << std::setprecision(3) << ps << " ps";
        if (pct >= 0) cell << std::setprecision(1) << std::right << std::setw(7) << pct << " %";
        return cell.str();
    };
    out << "random jitter by source (estimate), ps rms and share of the power, 100 kHz to 125 MHz:\n";
    std::vector<std::string> header;
    for (const RateFigures& f : rates) header.push_back("N " + std::to_string(f.divide));
    row("source", header);
    for (size_t k = 0; k < names.size(); ++k) {
        std::vector<std::string> cells;
        for (size_t r = 0; r < rates.size(); ++r)
            cells.push_back(format(jitter[r][k] / 1e-12, 100 * std::pow(jitter[r][k] / totals[r], 2)));
        row(names[k], cells);
    }
    std::vector<std::string> sums;
    for (double total : totals) sums.push_back(format(total / 1e-12, -1));
    row("total", sums);

    if (csv_path.empty()) return;

    // Closed-loop phase noise by source, 10 kHz to 1 GHz
    std::ofstream csv(csv_path);
    if (!csv) throw std::runtime_error(csv_path + " cannot be written");
    csv << "divide,f_hz";
    for (const std::string& name : names) csv << "," << name;
    csv << ",total,ring_free_running\n";
    csv.precision(8);
    for (size_t r = 0; r < rates.size(); ++r) {
        for (int k = 0; k <= 100; ++k) {
            double hz = 1e4 * std::pow(10.0, k / 20.0);
            std::vector<double> s = loops[r].spectrum(hz);
            double sum = 0;
            csv << rates[r].divide << "," << hz;
            for (double value : s) {
                csv << "," << dbc_hz(value);
                sum += value;
            }
            csv << "," << dbc_hz(sum) << "," << dbc_hz(loops[r].ring_free_running(hz)) << "\n";
        }
    }
    if (!csv) throw std::runtime_error(csv_path + " was not written");
    out << "phase noise by source written to " << csv_path << "\n";
}

}  // namespace roavel
