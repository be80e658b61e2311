// Event-driven loop around the controller
#include "loop.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace roavel {

namespace {
constexpr double kNever = 1e99;
}

bool Controls::operator==(const Controls& o) const {
    return en == o.en && hold == o.hold && fup == o.fup && fdn == o.fdn && band == o.band && icp == o.icp &&
           div_sel == o.div_sel && locked == o.locked && lol == o.lol && cal_fail == o.cal_fail;
}

int divide_ratio(int div_sel) { return 2 * (7 + std::min(div_sel & 3, 2)); }

Loop::Loop(const Params& params, ControlPort& port, double ref_first_s)
    : p_(params), port_(port), filter_{params.r_ohm, params.c1_f, params.c2_f, params.hold_ohm},
      ref_first_(ref_first_s) {
    controls_ = port_.controls();
    changes_.push_back({0.0, controls_});
    if (controls_.en) bias_start_ = p_.bias_start_s;
}

void Loop::start_running(const FilterState& state, double vco_phase, int divider_count) {
    x_ = state;
    phase_ = vco_phase;
    divider_count_ = divider_count;
    bias_on_ = true;
    bias_start_ = kNever;
}

void Loop::step_reference(double t_step, double step_s) {
    ref_step_time_ = t_step;
    ref_step_s_ = step_s;
}

double Loop::ref_rise(long k) const {
    double nominal = ref_first_ + k / p_.ref_hz;
    return nominal >= ref_step_time_ ? nominal + ref_step_s_ : nominal;
}

double Loop::next_ref_rise() const { return ref_rise(ref_index_); }

double Loop::vco_hz() const {
    if (!bias_on_) return 0.0;
    if (vco_hold_hz_) return *vco_hold_hz_;
    return p_.ring_hz(controls_.band, x_.vctrl);
}

double Loop::pump_current() const {
    if (!bias_on_) return 0.0;
    double v = x_.vctrl;
    bool up = controls_.hold ? controls_.fup : up_;
    bool dn = controls_.hold ? controls_.fdn : dn_;
    return (up ? p_.up_a(controls_.icp, v) : 0.0) - (dn ? p_.dn_a(controls_.icp, v) : 0.0);
}

Filter::Preset Loop::preset_at(double t) const {
    Filter::Preset preset;
    preset.on = controls_.hold && bias_on_;
    preset.target = p_.vpre_v;
    preset.tau = p_.preset_tau_s;
    preset.offset = preset.on ? preset_offset_ * std::exp(-(t - preset_start_) / p_.preset_tau_s) : 0.0;
    return preset;
}

Loop::Segment Loop::advance(double h) const {
    double current = pump_current();
    Filter::Preset preset = preset_at(t_);
    Segment segment{filter_.advance(x_, current, h, preset), 0.0};
    if (!bias_on_ || h <= 0) return segment;
    if (vco_hold_hz_) {
        segment.cycles = *vco_hold_hz_ * h;
        return segment;
    }

    // Integrate the ring frequency along the filter's exact trajectory (Simpson)
    double sum = 0;
    for (int k = 0; k <= kPhaseSubsteps; ++k) {
        FilterState at = k == kPhaseSubsteps ? segment.x : filter_.advance(x_, current, h * k / kPhaseSubsteps, preset);
        double weight = (k == 0 || k == kPhaseSubsteps) ? 1 : (k % 2 ? 4 : 2);
        sum += weight * p_.ring_hz(controls_.band, at.vctrl);
    }
    segment.cycles = sum * h / (3 * kPhaseSubsteps);
    return segment;
}

double Loop::time_to_vco_edge(double t_limit) const {
    if (!bias_on_) return kNever;
    double need = 1.0 - phase_;
    if (need <= 0) return 0.0;
    double h = need / vco_hz();

    // Skip the refinement when the edge falls well after the next event
    if (h > 1.5 * (t_limit - t_)) return h;
    for (int iteration = 0; iteration < 8; ++iteration) {
        Segment segment = advance(h);
        double miss = segment.cycles - need;
        if (std::abs(miss) < 1e-13) break;
        double hz = vco_hold_hz_ ? *vco_hold_hz_ : p_.ring_hz(controls_.band, segment.x.vctrl);
        h = std::max(h - miss / hz, 0.0);
    }
    return h;
}

void Loop::move_to(double t, const Segment& segment) {
    t_ = t;
    x_ = segment.x;
    phase_ += segment.cycles;
}

void Loop::run_until(double t_end) {
    enum Kind { Stop, DetectorReset, Feedback, Reference, Bias };
    while (true) {
        double t_next = t_end;
        Kind kind = Stop;
        auto consider = [&](double t, Kind k) {
            if (t < t_next) {
                t_next = std::max(t, t_);
                kind = k;
            }
        };
        consider(reset_end_, DetectorReset);
        if (!fb_pending_.empty()) consider(fb_pending_.front(), Feedback);
        consider(ref_level_ ? ref_rise(ref_index_ - 1) + 0.5 / p_.ref_hz : ref_rise(ref_index_), Reference);
        consider(bias_start_, Bias);

        // Ring edge first when it comes before every other event
        double h = time_to_vco_edge(t_next);
        if (t_ + h <= t_next && h < kNever) {
            move_to(t_ + h, advance(h));
            phase_ = 0;
            on_vco_edge();
            continue;
        }

        move_to(t_next, advance(t_next - t_));
        switch (kind) {
            case Stop: return;
            case DetectorReset: on_detector_reset(); break;
            case Feedback: on_fb_edge(); break;
            case Reference: on_ref_toggle(); break;
            case Bias: on_bias_start(); break;
        }
    }
}

void Loop::on_ref_toggle() {
    ref_level_ = !ref_level_;
    if (ref_level_) {
        ++ref_index_;
        ref_edges_.push_back(t_);
        if (!up_) {
            up_ = true;
            up_rise_ = t_;
            if (dn_) reset_end_ = t_ + p_.pfd_reset_s;
        }
    }
    port_.clock_ref(ref_level_);
    refresh_controls();
}

void Loop::on_vco_edge() {
    div2_ = !div2_;
    port_.clock_div2(div2_);
    refresh_controls();

    if (++divider_count_ >= divide_ratio(controls_.div_sel)) {
        divider_count_ = 0;
        fb_pending_.push_back(t_ + p_.divider_delay_s);
    }
}

void Loop::on_fb_edge() {
    fb_pending_.pop_front();
    fb_edges_.push_back(t_);
    if (!dn_) {
        dn_ = true;
        dn_rise_ = t_;
        if (up_) reset_end_ = t_ + p_.pfd_reset_s;
    }
}

void Loop::on_detector_reset() {
    correct_pulse_charge();
    up_ = dn_ = false;
    reset_end_ = kNever;
}

// Bring the cycle's charge to the measured net charge at its skew. Beyond the table the pulses are wide
// and the DC tables describe them, but the switching charge remains, so the end correction is held.
void Loop::correct_pulse_charge() {
    if (!bias_on_ || controls_.hold) return;
    double skew = p_.skew_in_table(dn_rise_ - up_rise_);
    double up = p_.up_a(controls_.icp, x_.vctrl);
    double dn = p_.dn_a(controls_.icp, x_.vctrl);

    // Charge of the model's own pump over the cycle
    double modelled = up * std::max(skew, 0.0) - dn * std::max(-skew, 0.0) + (up - dn) * p_.pfd_reset_s;
    double measured = p_.net_charge_c(divide_ratio(controls_.div_sel), skew);

    // Put the difference on C2, as the pump's pulse does
    x_.vctrl += (measured - modelled) / p_.c2_f;
}

void Loop::on_bias_start() {
    bias_on_ = true;
    bias_start_ = kNever;
    if (controls_.hold) {
        preset_start_ = t_;
        preset_offset_ = x_.vc1 - p_.vpre_v;
    }
}

void Loop::refresh_controls() { apply_controls(port_.controls()); }

void Loop::apply_controls(const Controls& next) {
    if (next == controls_) return;
    if (next.en && !controls_.en) bias_start_ = t_ + p_.bias_start_s;
    if (!next.en && controls_.en) {
        bias_on_ = false;
        bias_start_ = kNever;
    }
    if (next.hold && !controls_.hold && bias_on_) {
        preset_start_ = t_;
        preset_offset_ = x_.vc1 - p_.vpre_v;
    }
    controls_ = next;
    changes_.push_back({t_, controls_});
}

std::vector<Loop::PhaseError> Loop::phase_errors() const {
    std::vector<PhaseError> errors;
    double half = 0.5 / p_.ref_hz;
    for (double ref : ref_edges_) {
        // Leave out the last edges, whose feedback edge may still be to come
        if (ref + half > t_) break;
        double best = std::numeric_limits<double>::quiet_NaN();
        auto next = std::lower_bound(fb_edges_.begin(), fb_edges_.end(), ref);
        if (next != fb_edges_.end() && *next - ref < half) best = *next - ref;
        if (next != fb_edges_.begin()) {
            double before = *std::prev(next) - ref;
            if (-before < half && (std::isnan(best) || -before < std::abs(best))) best = before;
        }
        errors.push_back({ref, best});
    }
    return errors;
}

}  // namespace roavel
