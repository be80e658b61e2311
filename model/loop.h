// Event-driven loop around the controller
#pragma once

#include <deque>
#include <optional>
#include <vector>

#include "filter.h"
#include "params.h"

namespace roavel {

struct Controls {
    bool en = false;
    bool hold = false;
    bool fup = false;
    bool fdn = false;
    int band = 0;
    int icp = 0;
    int div_sel = 1;
    bool locked = false;
    bool lol = false;
    bool cal_fail = false;

    bool operator==(const Controls& other) const;
    bool operator!=(const Controls& other) const { return !(*this == other); }
};

int divide_ratio(int div_sel);

// The controller as the analog part sees it
class ControlPort {
public:
    virtual ~ControlPort() = default;
    virtual void clock_ref(bool level) = 0;
    virtual void clock_div2(bool level) = 0;
    virtual Controls controls() = 0;
};

// Fixed controls, for runs with the controller bypassed
class FixedControls : public ControlPort {
public:
    explicit FixedControls(const Controls& controls) : controls_(controls) {}
    void clock_ref(bool) override {}
    void clock_div2(bool) override {}
    Controls controls() override { return controls_; }

private:
    Controls controls_;
};

struct ControlChange {
    double time;
    Controls controls;
};

class Loop {
public:
    // Quiet start: bias off, filter discharged, detector idle
    Loop(const Params& params, ControlPort& port, double ref_first_s);

    // Start with the bias running and a given filter state, as the step command does
    void start_running(const FilterState& state, double vco_phase, int divider_count);

    void run_until(double t_end);
    void refresh_controls();

    // Reference phase step, added to every reference edge from t_step on
    void step_reference(double t_step, double step_s);

    // Hold the ring at a fixed frequency, or release it with nullopt
    void hold_vco(std::optional<double> hz) { vco_hold_hz_ = hz; }

    double time() const { return t_; }
    double next_ref_rise() const;
    const FilterState& filter_state() const { return x_; }
    const Controls& controls() const { return controls_; }
    double vco_hz() const;
    bool bias_running() const { return bias_on_; }

    const std::vector<double>& ref_edges() const { return ref_edges_; }
    const std::vector<double>& fb_edges() const { return fb_edges_; }
    const std::vector<ControlChange>& changes() const { return changes_; }

    // Feedback minus reference edge at each reference edge (NaN without a feedback edge near it)
    struct PhaseError {
        double ref;
        double error;
    };
    std::vector<PhaseError> phase_errors() const;

    static constexpr int kPhaseSubsteps = 8;

private:
    struct Segment {
        FilterState x;
        double cycles;
    };

    double pump_current() const;
    Filter::Preset preset_at(double t) const;
    Segment advance(double h) const;
    double time_to_vco_edge(double t_limit) const;
    void move_to(double t, const Segment& segment);

    double ref_rise(long k) const;
    void on_ref_toggle();
    void on_vco_edge();
    void on_fb_edge();
    void on_detector_reset();
    void correct_pulse_charge();
    void on_bias_start();
    void apply_controls(const Controls& next);

    const Params& p_;
    ControlPort& port_;
    Filter filter_;

    double t_ = 0;
    FilterState x_;
    double phase_ = 0;  // ring cycles since its last rising edge
    bool div2_ = false;
    int divider_count_ = 0;

    double ref_first_;
    long ref_index_ = 0;  // next rising edge
    bool ref_level_ = false;
    double ref_step_time_ = 1e99, ref_step_s_ = 0;

    bool up_ = false, dn_ = false;
    double up_rise_ = 0, dn_rise_ = 0;
    double reset_end_ = 1e99;
    std::deque<double> fb_pending_;

    bool bias_on_ = false;
    double bias_start_ = 1e99;
    double preset_start_ = 0, preset_offset_ = 0;

    std::optional<double> vco_hold_hz_;
    Controls controls_;

    std::vector<double> ref_edges_, fb_edges_;
    std::vector<ControlChange> changes_;
};

}  // namespace roavel
