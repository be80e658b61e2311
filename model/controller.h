// Verilated controller
#pragma once

#include <memory>

#include "loop.h"

namespace roavel {

class VerilatedController : public ControlPort {
public:
    VerilatedController();
    ~VerilatedController() override;

    void clock_ref(bool level) override;
    void clock_div2(bool level) override;
    Controls controls() override;

    void set_reset(bool asserted);
    void set_register(int address, int data, bool write);
    int read_data();
    int state();

private:
    struct Model;
    std::unique_ptr<Model> model_;
};

// Register map of the controller
enum Register {
    kRate = 0x0,
    kControl = 0x1,
    kBandOverride = 0x2,
    kCodeOverride = 0x3,
    kStatus = 0x4,
    kBand = 0x5,
    kCode = 0x6,
    kSearchCount = 0x7,
    kUpCountLow = 0x8,
    kUpCountHigh = 0x9,
    kDownCountLow = 0xa,
    kDownCountHigh = 0xb,
    kLockDifference = 0xc,
};

int rate_code(int divide);

// Loop and controller together, as the report and the logic bench run them
class Session {
public:
    explicit Session(const Params& params);

    void write(int address, int data);
    int read(int address);
    void reset(double width_s);
    void run_until(double t) { loop.run_until(t); }

    VerilatedController controller;
    Loop loop;
};

}  // namespace roavel
