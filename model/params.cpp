// Loop model parameters
#include "params.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace roavel {

namespace {

struct Line {
    int number;
    std::string key;
    std::vector<std::string> values;
};

const std::vector<std::string> kScalarKeys = {
    "ref_hz", "r_ohm", "c1_f", "c2_f", "vpre_v", "hold_ohm", "preset_tau_s", "bias_start_s",
    "pfd_reset_s", "divider_delay_s", "loop_delay_s"};
const std::vector<std::string> kTableKeys = {"ring_band", "pump_up", "pump_dn"};
const std::vector<std::string> kListKeys = {"ring_vctrl", "pump_vctrl", "pfd_charge_skew_s"};
const std::vector<std::string> kChargeKeys = {"pfd_charge_c_n14", "pfd_charge_c_n16", "pfd_charge_c_n18"};
const std::vector<int> kRequiredCodes = {1, 3, 14, 31};
// Only the start-up uses these; a step file may leave them out
const std::vector<std::string> kStartUpKeys = {"vpre_v", "hold_ohm", "preset_tau_s", "bias_start_s"};

bool contains(const std::vector<std::string>& list, const std::string& key) {
    return std::find(list.begin(), list.end(), key) != list.end();
}

class Reader {
public:
    explicit Reader(std::string name) : name_(std::move(name)) {}

    [[noreturn]] void fail(const Line& line, const std::string& message) const {
        throw ParamError(name_ + ":" + std::to_string(line.number) + ": " + line.key + ": " + message);
    }

    [[noreturn]] void fail(const std::string& message) const { throw ParamError(name_ + ": " + message); }

    double number(const Line& line, const std::string& text) const {
        const char* begin = text.c_str();
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(begin, &end);
        if (end == begin || *end != '\0') fail(line, "'" + text + "' is not a number");
        if (errno == ERANGE || !std::isfinite(value)) fail(line, "'" + text + "' is not finite");
        return value;
    }

    int index(const Line& line, const std::string& text, int high) const {
        double value = number(line, text);
        if (value != std::floor(value) || value < 0 || value > high)
            fail(line, "'" + text + "' is not an integer from 0 to " + std::to_string(high));
        return static_cast<int>(value);
    }

    std::vector<double> numbers(const Line& line, size_t from) const {
        std::vector<double> out;
        for (size_t k = from; k < line.values.size(); ++k) out.push_back(number(line, line.values[k]));
        return out;
    }

    std::vector<double> levels(const Line& line) const {
        std::vector<double> out = numbers(line, 0);
        if (out.size() < 2) fail(line, "needs at least two levels");
        for (size_t k = 1; k < out.size(); ++k)
            if (out[k] <= out[k - 1]) fail(line, "levels must rise strictly");
        return out;
    }

private:
    std::string name_;
};

}  // namespace

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    size_t k = 1;
    while (k + 1 < x.size() && at > x[k]) ++k;
    double slope = (y[k] - y[k - 1]) / (x[k] - x[k - 1]);
    return y[k - 1] + slope * (at - x[k - 1]);
}

double pump_current(const std::map<int, std::vector<double>>& table, const std::vector<double>& levels,
                    int code, double vctrl) {
    if (code <= 0) return 0.0;

    // Hold the end currents outside the measured window, before the taper to the rails
    double v = std::clamp(vctrl, levels.front(), levels.back());
    auto at = [&](const std::vector<double>& row) { return interpolate(levels, row, v); };

    auto upper = table.lower_bound(code);
    if (upper->first == code) return at(upper->second);
    if (upper == table.begin()) return at(upper->second) * code / upper->first;
    auto lower = std::prev(upper);
    double weight = double(code - lower->first) / (upper->first - lower->first);
    return at(lower->second) + weight * (at(upper->second) - at(lower->second));
}

double Params::ring_hz(int band, double vctrl) const {
    // Extend the end segments beyond the table, and keep the ring running
    double hz = interpolate(ring_vctrl, ring_band.at(band), vctrl);
    return std::max(hz, 0.05 * ring_band.at(band).front());
}

double Params::ring_slope(int band, double vctrl) const {
    const std::vector<double>& row = ring_band.at(band);
    size_t k = 1;
    while (k + 1 < ring_vctrl.size() && vctrl > ring_vctrl[k]) ++k;
    double slope = (row[k] - row[k - 1]) / (ring_vctrl[k] - ring_vctrl[k - 1]);

    // Average the two segments that meet at a level
    if (k + 1 < ring_vctrl.size() && vctrl == ring_vctrl[k]) {
        double next = (row[k + 1] - row[k]) / (ring_vctrl[k + 1] - ring_vctrl[k]);
        slope = 0.5 * (slope + next);
    }
    return slope;
}

// Outside the table the pump loses its compliance. The down current falls linearly to zero at 0 V,
// and the up current at the same headroom above the table, because the file gives no supply.
double Params::up_a(int code, double vctrl) const {
    double rail = pump_vctrl.back() + pump_vctrl.front();
    double taper = std::clamp((rail - vctrl) / pump_vctrl.front(), 0.0, 1.0);
    return taper * pump_current(pump_up, pump_vctrl, code, vctrl);
}

double Params::dn_a(int code, double vctrl) const {
    double taper = std::clamp(vctrl / pump_vctrl.front(), 0.0, 1.0);
    return taper * pump_current(pump_dn, pump_vctrl, code, vctrl);
}

double Params::skew_in_table(double skew_s) const {
    return std::clamp(skew_s, pfd_charge_skew_s.front(), pfd_charge_skew_s.back());
}

double Params::net_charge_c(int divide, double skew_s) const {
    return interpolate(pfd_charge_skew_s, pfd_charge_c.at(divide), skew_in_table(skew_s));
}

void Params::scale_ring(double factor) {
    for (auto& row : ring_band)
        for (double& hz : row) hz *= factor;
}

Params parse_params(const std::string& text, const std::string& name, Use use) {
    Reader reader(name);
    std::vector<Line> lines;

    // Split into keyed lines
    std::istringstream stream(text);
    std::string raw;
    int number = 0;
    while (std::getline(stream, raw)) {
        ++number;
        raw = raw.substr(0, raw.find('#'));
        std::istringstream words(raw);
        Line line{number, "", {}};
        if (!(words >> line.key)) continue;
        std::string word;
        while (words >> word) line.values.push_back(word);
        if (line.values.empty()) reader.fail(line, "has no value");
        lines.push_back(line);
    }

    // Reject unknown and repeated keys
    std::map<std::string, const Line*> single;
    std::map<std::string, std::vector<const Line*>> tables;
    for (const Line& line : lines) {
        if (contains(kTableKeys, line.key)) {
            tables[line.key].push_back(&line);
            continue;
        }
        if (line.key != "corner" && !contains(kScalarKeys, line.key) && !contains(kListKeys, line.key) &&
            !contains(kChargeKeys, line.key))
            reader.fail(line, "unknown key");
        if (single.count(line.key))
            reader.fail(line, "repeats line " + std::to_string(single[line.key]->number));
        single[line.key] = &line;
    }
    for (const std::string& key : kScalarKeys)
        if (!single.count(key) && !(use == Use::Step && contains(kStartUpKeys, key)))
            reader.fail("missing key " + key);
    for (const std::string& key : kListKeys)
        if (!single.count(key)) reader.fail("missing key " + key);
    for (const std::string& key : kChargeKeys)
        if (!single.count(key)) reader.fail("missing key " + key);
    if (!single.count("corner")) reader.fail("missing key corner");
    for (const std::string& key : kTableKeys)
        if (!tables.count(key)) reader.fail("missing key " + key);

    Params p;

    // Read the corner name and the scalars
    const Line& corner = *single["corner"];
    if (corner.values.size() != 1) reader.fail(corner, "takes one name");
    p.corner = corner.values[0];

    std::map<std::string, double> scalar;
    for (const std::string& key : kScalarKeys) {
        if (!single.count(key)) {
            scalar[key] = std::nan("");  // a start-up key of a step file
            continue;
        }
        const Line& line = *single[key];
        if (line.values.size() != 1) reader.fail(line, "takes one value");
        double value = reader.number(line, line.values[0]);
        bool may_be_zero = key == "bias_start_s" || key == "pfd_reset_s" || key == "divider_delay_s" ||
                           key == "loop_delay_s";
        if (value < 0 || (value == 0 && !may_be_zero)) reader.fail(line, "must be positive");
        scalar[key] = value;
    }
    p.ref_hz = scalar["ref_hz"];
    p.r_ohm = scalar["r_ohm"];
    p.c1_f = scalar["c1_f"];
    p.c2_f = scalar["c2_f"];
    p.vpre_v = scalar["vpre_v"];
    p.hold_ohm = scalar["hold_ohm"];
    p.preset_tau_s = scalar["preset_tau_s"];
    p.bias_start_s = scalar["bias_start_s"];
    p.pfd_reset_s = scalar["pfd_reset_s"];
    p.divider_delay_s = scalar["divider_delay_s"];
    p.loop_delay_s = scalar["loop_delay_s"];

    p.ring_vctrl = reader.levels(*single["ring_vctrl"]);
    p.pump_vctrl = reader.levels(*single["pump_vctrl"]);
    if (p.pump_vctrl.front() <= 0) reader.fail(*single["pump_vctrl"], "levels must be above 0 V");

    // Read the net charge tables, one line a rate
    const Line& skews = *single["pfd_charge_skew_s"];
    p.pfd_charge_skew_s = reader.levels(skews);
    if (p.pfd_charge_skew_s.front() > 0 || p.pfd_charge_skew_s.back() < 0)
        reader.fail(skews, "skews must span zero");
    for (int divide : kChargeDivides) {
        const Line& line = *single["pfd_charge_c_n" + std::to_string(divide)];
        std::vector<double> row = reader.numbers(line, 0);
        if (row.size() != p.pfd_charge_skew_s.size())
            reader.fail(line, "has " + std::to_string(row.size()) + " charges for " +
                                  std::to_string(p.pfd_charge_skew_s.size()) + " pfd_charge_skew_s skews");
        p.pfd_charge_c[divide] = row;
    }

    // Read the ring table, one line a band
    p.ring_band.assign(kBands, {});
    for (const Line* line : tables["ring_band"]) {
        int band = reader.index(*line, line->values[0], kBands - 1);
        if (!p.ring_band[band].empty()) reader.fail(*line, "band " + std::to_string(band) + " repeats");
        std::vector<double> row = reader.numbers(*line, 1);
        if (row.size() != p.ring_vctrl.size())
            reader.fail(*line, "has " + std::to_string(row.size()) + " frequencies for " +
                                   std::to_string(p.ring_vctrl.size()) + " ring_vctrl levels");
        for (double hz : row)
            if (hz <= 0) reader.fail(*line, "frequencies must be positive");
        p.ring_band[band] = row;
    }
    for (int band = 0; band < kBands; ++band)
        if (p.ring_band[band].empty()) reader.fail("ring_band " + std::to_string(band) + " is missing");

    // Read the pump tables, one line a measured code
    for (const std::string& key : {std::string("pump_up"), std::string("pump_dn")}) {
        auto& table = key == "pump_up" ? p.pump_up : p.pump_dn;
        for (const Line* line : tables[key]) {
            int code = reader.index(*line, line->values[0], kMaxCode);
            if (code == 0) reader.fail(*line, "code 0 carries no current and takes no line");
            if (table.count(code)) reader.fail(*line, "code " + std::to_string(code) + " repeats");
            std::vector<double> row = reader.numbers(*line, 1);
            if (row.size() != p.pump_vctrl.size())
                reader.fail(*line, "has " + std::to_string(row.size()) + " currents for " +
                                       std::to_string(p.pump_vctrl.size()) + " pump_vctrl levels");
            for (double amp : row)
                if (amp < 0) reader.fail(*line, "currents must not be negative");
            table[code] = row;
        }
        for (int code : kRequiredCodes)
            if (!table.count(code)) reader.fail(key + " code " + std::to_string(code) + " is missing");
    }
    return p;
}

Params read_params(const std::string& path, Use use) {
    std::ifstream file(path);
    if (!file) throw ParamError(path + ": cannot be read");
    std::stringstream text;
    text << file.rdbuf();
    return parse_params(text.str(), path, use);
}

}  // namespace roavel
