// Loop model parameters
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace roavel {

constexpr int kBands = 16;
constexpr int kMaxCode = 31;
constexpr int kChargeDivides[] = {14, 16, 18};

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Params {
    std::string corner;
    double ref_hz = 0;
    double r_ohm = 0;
    double c1_f = 0;
    double c2_f = 0;
    double vpre_v = 0;
    double hold_ohm = 0;
    double preset_tau_s = 0;
    double bias_start_s = 0;
    std::vector<double> ring_vctrl;
    std::vector<std::vector<double>> ring_band;  // [band][level], Hz
    std::vector<double> pump_vctrl;
    std::map<int, std::vector<double>> pump_up;  // code -> A per level
    std::map<int, std::vector<double>> pump_dn;
    double pfd_reset_s = 0;
    double divider_delay_s = 0;
    double loop_delay_s = 0;
    std::vector<double> pfd_charge_skew_s;
    std::map<int, std::vector<double>> pfd_charge_c;  // divide -> C per skew

    double ring_hz(int band, double vctrl) const;
    double ring_slope(int band, double vctrl) const;
    double up_a(int code, double vctrl) const;
    double dn_a(int code, double vctrl) const;

    // Measured net charge a reference cycle at a detector skew held inside the table
    double skew_in_table(double skew_s) const;
    double net_charge_c(int divide, double skew_s) const;

    // Scale every ring frequency, as the reach cases of the logic bench do
    void scale_ring(double factor);
};

// A step file may leave out the start-up keys (bias and preset), which the step command does not use;
// they then read as NaN.
enum class Use { Full, Step };

Params read_params(const std::string& path, Use use = Use::Full);
Params parse_params(const std::string& text, const std::string& name, Use use = Use::Full);

// Table lookups shared with the tests
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);
double pump_current(const std::map<int, std::vector<double>>& table, const std::vector<double>& levels,
                    int code, double vctrl);

}  // namespace roavel
