// Loop filter
#pragma once

namespace roavel {

struct FilterState {
    double vctrl = 0;
    double vc1 = 0;
};

// Series R-C1 with C2 from vctrl to ground, driven by a constant pump current.
// While hold is high, vc1 is also tied through hold_ohm to the preset source,
// which settles exponentially to vpre.
struct Filter {
    double r, c1, c2;
    double hold_ohm;

    struct Preset {
        bool on = false;
        double target = 0;  // vpre
        double offset = 0;  // source minus vpre at the segment start
        double tau = 0;
    };

    FilterState advance(const FilterState& x, double current, double dt, const Preset& preset) const;
};

}  // namespace roavel
