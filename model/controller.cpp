// Verilated controller
#include "controller.h"

#include <stdexcept>

#include "Vroavel_ctrl.h"
#include "verilated.h"

namespace roavel {

struct VerilatedController::Model {
    VerilatedContext context;
    Vroavel_ctrl top{&context};
};

VerilatedController::VerilatedController() : model_(std::make_unique<Model>()) {
    auto& top = model_->top;
    top.clk_ref = 0;
    top.ckdiv2 = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top.reg_write = 0;

    // Start in reset and release it, so that every flop holds its reset value
    top.rst_n = 1;
    top.eval();
    top.rst_n = 0;
    top.eval();
    top.rst_n = 1;
    top.eval();
}

VerilatedController::~VerilatedController() { model_->top.final(); }

void VerilatedController::clock_ref(bool level) {
    model_->top.clk_ref = level;
    model_->top.eval();
}

void VerilatedController::clock_div2(bool level) {
    model_->top.ckdiv2 = level;
    model_->top.eval();
}

Controls VerilatedController::controls() {
    const auto& top = model_->top;
    Controls c;
    c.en = top.en;
    c.hold = top.hold;
    c.fup = top.fup;
    c.fdn = top.fdn;
    c.band = top.band;
    c.icp = top.icp;
    c.div_sel = top.div_sel;
    c.locked = top.locked;
    c.lol = top.lol;
    c.cal_fail = top.cal_fail;
    return c;
}

void VerilatedController::set_reset(bool asserted) {
    model_->top.rst_n = !asserted;
    model_->top.eval();
}

void VerilatedController::set_register(int address, int data, bool write) {
    model_->top.reg_addr = address & 0xf;
    model_->top.reg_wdata = data & 0xff;
    model_->top.reg_write = write;
    model_->top.eval();
}

int VerilatedController::read_data() { return model_->top.reg_rdata; }

int VerilatedController::state() {
    set_register(kStatus, 0, false);
    return read_data() & 7;
}

int rate_code(int divide) {
    switch (divide) {
        case 14: return 0;
        case 16: return 1;
        case 18: return 2;
        default: throw std::invalid_argument("divide must be 14, 16 or 18");
    }
}

Session::Session(const Params& params) : loop(params, controller, 0.5 / params.ref_hz) {}

void Session::write(int address, int data) {
    // Hold the strobe across exactly one rising edge of the reference
    controller.set_register(address, data, true);
    loop.run_until(loop.next_ref_rise() + 1e-12);
    controller.set_register(address, data, false);
    loop.refresh_controls();
}

int Session::read(int address) {
    controller.set_register(address, 0, false);
    return controller.read_data();
}

void Session::reset(double width_s) {
    controller.set_reset(true);
    loop.refresh_controls();
    loop.run_until(loop.time() + width_s);
    controller.set_reset(false);
    loop.refresh_controls();
}

}  // namespace roavel
