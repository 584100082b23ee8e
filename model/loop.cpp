#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <random>

#include "Vctrl.h"
#include "verilated.h"

namespace boxqlock {

namespace {

constexpr double kNever = std::numeric_limits<double>::infinity();
constexpr double kNan = std::numeric_limits<double>::quiet_NaN();
constexpr double kPi = 3.14159265358979323846;
constexpr double kVmid = 0.85;            // preset level from the bias block
constexpr double kStepMax = 50e-12;       // phase integration step, 1/5 of a VCO period
constexpr double kResetRelease = 36e-9;   // two clk cycles, then half a reference period off the edge
constexpr int kDivHalf = 16;              // div32 toggles every 16 VCO cycles

enum class Pfd { idle, up, down };

}  // namespace

struct Loop::State {
    Params p;
    std::vector<std::vector<double>> table;   // f at every code and grid point

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vctrl> ctrl;
    std::mt19937_64 random;

    double t = 0;
    long ref_count = 0;                       // index of the next reference edge
    bool clk = false;
    bool reset_auto = true;

    // filter nodes: v on C2 (vctrl), v1 on C1
    double v = kVmid, v1 = kVmid;
    bool forced = false;
    double v_forced = 0;

    // QVCO
    bool running = false;
    double start_time = kNever;
    double phase = 0;                         // cycles, I rising crossing at integers
    bool seq_level = false;
    int wrong_starts = 0;
    bool dead = false;
    double shift_hz = 0, count_hz = 0;
    double bias_ready = 0;

    // divider
    bool divider_on = false;
    bool divider_waiting = false;             // enabled, no VCO clock yet
    bool div_level = false;
    double div_next = 0;
    bool div_stopped = false;

    // reference
    bool reference = true;
    double last_error_ps = kNan;

    // sampling pump
    double pulse_start = kNever, pulse_end = kNever, pulse_a = 0;

    // helper
    Pfd pfd = Pfd::idle;
    double pfd_on = kNever;
    double flag_at = kNever;                  // a flag flop is clocked once the pulse lasts this long
    bool pfd_pumping = false;
    bool up_flag = false, dn_flag = false;

    // logic
    CtrlOutputs out;
    bool overridden = false;
    CtrlOutputs forced_out;
    std::function<void(const Loop&)> callback;

    const CtrlOutputs& effective() const { return overridden ? forced_out : out; }

    // TUNING
    double frequency_at(double volts) const {
        const auto& grid = p.vctrl_grid_v;
        const auto& f = table[std::clamp(effective().bank, 0, 63)];
        double value;
        if (volts <= grid.front()) {
            value = f.front();
        } else if (volts >= grid.back()) {
            value = f.back();
        } else {
            std::size_t j = std::upper_bound(grid.begin(), grid.end(), volts) - grid.begin();
            double w = (volts - grid[j - 1]) / (grid[j] - grid[j - 1]);
            value = f[j - 1] + w * (f[j] - f[j - 1]);
        }
        return value + shift_hz + count_hz;
    }

    double vctrl_now() const { return forced ? v_forced : v; }

    // FILTER
    double current() const {
        double i = p.leak_a;
        if (t >= pulse_start && t < pulse_end) i += pulse_a;
        if (pfd_pumping) i += (pfd == Pfd::up) ? std::fabs(p.fll_up_a) : -std::fabs(p.fll_dn_a);
        return i;
    }

    // Exact for a constant current: the charge grows linearly and the
    // difference v - v1 relaxes with tau = R C1 C2 / (C1 + C2).
    void filter_after(double dt, double i, double& v_out, double& v1_out) const {
        double c1 = p.c1_f, c2 = p.c2_f, ct = c1 + c2;
        double tau = p.r_ohm * c1 * c2 / ct;
        double charge = c2 * v + c1 * v1 + i * dt;
        double d_inf = i * p.r_ohm * c1 / ct;
        double d = d_inf + (v - v1 - d_inf) * std::exp(-dt / tau);
        v_out = (charge + c1 * d) / ct;
        v1_out = (charge - c2 * d) / ct;
    }

    bool held() const { return forced || effective().preset; }

    void clamp_filter() {
        if (forced) {
            v = v1 = v_forced;
        } else if (effective().preset) {
            v = v1 = kVmid;
        }
        v = std::clamp(v, 0.0, p.vdd_v);
        v1 = std::clamp(v1, 0.0, p.vdd_v);
    }

    // Advance filter and phase by dt with no event inside; Simpson's rule on f.
    void advance(double dt) {
        if (dt <= 0) return;
        double i = current();
        double v_mid = v, v1_mid = v1, v_end = v, v1_end = v1;
        if (!held()) {
            filter_after(dt / 2, i, v_mid, v1_mid);
            filter_after(dt, i, v_end, v1_end);
        }
        if (running) {
            double f0 = frequency_at(forced ? v_forced : v);
            double fm = frequency_at(forced ? v_forced : v_mid);
            double f1 = frequency_at(forced ? v_forced : v_end);
            phase += dt / 6 * (f0 + 4 * fm + f1);
        }
        v = v_end;
        v1 = v1_end;
        t += dt;
        clamp_filter();
    }

    // LOGIC
    void evaluate() {
        ctrl->up_seen = up_flag;
        ctrl->dn_seen = dn_flag;
        ctrl->seq_ok = seq_level;
        // window comparator, enabled with the QVCO
        bool window_on = effective().vco_en;
        ctrl->vctrl_high = window_on && vctrl_now() > p.window_high_v();
        ctrl->vctrl_low = window_on && vctrl_now() < p.window_low_v();
        ctrl->clk = clk;
        ctrl->div_clk = div_level;
        context->time(static_cast<std::uint64_t>(t * 1e12));
        ctrl->eval();
        CtrlOutputs now;
        now.vco_en = ctrl->vco_en;
        now.div_en = ctrl->div_en;
        now.ss_en = ctrl->ss_en;
        now.fll_en = ctrl->fll_en;
        now.fll_clear = ctrl->fll_clear;
        now.preset = ctrl->preset;
        now.lock = ctrl->lock;
        now.bank = ctrl->bank;
        CtrlOutputs before = effective();
        out = now;
        apply(before, effective());
    }

    void apply(const CtrlOutputs& before, const CtrlOutputs& after) {
        // QVCO
        if (after.vco_en && !before.vco_en && !dead) {
            start_time = std::max(t, bias_ready) + start_delay();
        }
        if (!after.vco_en && before.vco_en) stop_qvco();

        // divider
        if (after.div_en && !before.div_en) {
            divider_on = true;
            divider_waiting = !running;
            div_next = std::ceil(phase) + kDivHalf;
        }
        if (!after.div_en && before.div_en) {
            divider_on = false;
            divider_waiting = false;
            if (div_level) set_div(false);
        }

        // sampling pump
        if (!after.ss_en && before.ss_en) {
            pulse_start = pulse_end = kNever;
            pulse_a = 0;
        }

        // helper
        if (!after.fll_en) {
            pfd = Pfd::idle;
            pfd_pumping = false;
            pfd_on = kNever;
            flag_at = kNever;
        }
        if (after.fll_clear) up_flag = dn_flag = false;
        clamp_filter();
    }

    // A QVCO that rings up from noise is not timed to the reference, so its start
    // is spread over one reference period. This sets div32's phase against ref_fll.
    double start_delay() {
        return p.qvco_settle_s + std::uniform_real_distribution<double>(0.0, 1.0)(random) / p.fref_hz;
    }

    void stop_qvco() {
        running = false;
        start_time = kNever;
        if (divider_on) divider_waiting = true;
        pulse_start = pulse_end = kNever;
    }

    void start_qvco() {
        start_time = kNever;
        if (dead) return;
        running = true;
        phase = std::uniform_real_distribution<double>(0.0, 1.0)(random);
        seq_level = true;
        if (wrong_starts > 0) {
            seq_level = false;
            --wrong_starts;
        }
        if (divider_on) {
            divider_waiting = false;
            div_next = std::ceil(phase) + kDivHalf;
        }
    }

    void set_div(bool level) {
        div_level = level;
        if (level) pfd_edge(false);
        evaluate();
    }

    // HELPER
    // Tri-state PFD whose pump stays off for the first dead-zone interval of each pulse.
    // A flag is set only by a pulse as long as its measured threshold, because the
    // flag flops are clocked by the gated pump drive, which a runt pulse does not swing.
    void pfd_edge(bool from_reference) {
        if (!effective().fll_en) return;
        Pfd lead = from_reference ? Pfd::up : Pfd::down;
        if (pfd == Pfd::idle) {
            pfd = lead;
            pfd_on = t + p.fll_deadzone_s;
            flag_at = t + (lead == Pfd::up ? p.fll_flag_up_s : p.fll_flag_dn_s);
        } else if (pfd != lead) {
            pfd = Pfd::idle;
            pfd_pumping = false;
            pfd_on = kNever;
            flag_at = kNever;
        }
    }

    void pfd_turn_on() {
        pfd_on = kNever;
        if (pfd != Pfd::idle) pfd_pumping = true;
    }

    void flag_set() {
        flag_at = kNever;
        if (effective().fll_clear || pfd == Pfd::idle) return;
        if (pfd == Pfd::up) up_flag = true;
        else dn_flag = true;
    }

    // REFERENCE EDGE
    void reference_edge(Loop& owner) {
        ++ref_count;
        if (running) {
            double f = frequency_at(vctrl_now());
            double early = phase - std::round(phase);     // cycles, positive = VCO early
            last_error_ps = -early / f * 1e12;
            if (effective().ss_en) {
                double width = 4.0 / f;
                pulse_a = p.det_charge(2 * kPi * early) / p.pulse_s;
                pulse_start = t + std::max(0.0, p.pulse_delay_s - width / 2);
                pulse_end = pulse_start + width;
            }
        } else {
            last_error_ps = kNan;
        }
        pfd_edge(true);
        clk = !clk;
        evaluate();
        if (callback) callback(owner);
    }

    double next_reference() const {
        return reference ? double(ref_count) / p.fref_hz : kNever;
    }

    void run_until(double t_end, Loop& owner) {
        while (t < t_end) {
            if (!reference) {
                // keep the reference grid while it is absent
                while (double(ref_count) / p.fref_hz < t) ++ref_count;
            }

            // Events not yet taken are never earlier than t, so next == t is a zero-length interval.
            double next = t_end;
            double ref_next = next_reference();
            for (double candidate : {ref_next, start_time, pfd_on, flag_at, pulse_end, reset_auto ? kResetRelease : kNever})
                if (candidate >= t && candidate < next) next = candidate;
            if (pulse_start > t && pulse_start < next) next = pulse_start;

            // VCO-derived edges inside the interval
            bool divider_live = running && divider_on && !divider_waiting && !div_stopped;
            bool divided_edge = false;
            while (t < next) {
                double remaining = next - t;
                double dt = running ? std::min(remaining, kStepMax) : remaining;
                double phase_before = phase, t_before = t, v_before = v, v1_before = v1;
                advance(dt);
                if (dt == remaining) t = next;
                if (divider_live && phase >= div_next) {
                    // back up to the crossing and take it exactly
                    double fraction = (div_next - phase_before) / (phase - phase_before);
                    t = t_before;
                    phase = phase_before;
                    v = v_before;
                    v1 = v1_before;
                    advance(dt * fraction);
                    phase = div_next;
                    div_next += kDivHalf;
                    set_div(!div_level);
                    divided_edge = true;
                    break;
                }
            }
            if (divided_edge) continue;

            // timed events at t == next, in a fixed order
            if (reset_auto && t >= kResetRelease) {
                reset_auto = false;
                ctrl->rst_n = 1;
                evaluate();
            }
            if (t >= start_time) start_qvco();
            if (t >= pulse_end) {
                pulse_start = pulse_end = kNever;
                pulse_a = 0;
            }
            if (t >= pfd_on) pfd_turn_on();
            if (t >= flag_at) flag_set();
            if (reference && t >= ref_next) reference_edge(owner);
        }
    }
};

// CONSTRUCTION
Loop::Loop(const Params& params, std::uint64_t seed) : state_(std::make_unique<State>()) {
    State& s = *state_;
    s.p = params;
    for (int code = 0; code < 64; ++code) {
        std::vector<double> f;
        for (double volts : params.vctrl_grid_v) f.push_back(params.frequency(code, volts));
        s.table.push_back(f);
    }
    s.random.seed(seed);
    s.context = std::make_unique<VerilatedContext>();
    s.context->randReset(0);
    s.ctrl = std::make_unique<Vctrl>(s.context.get());
    s.bias_ready = params.bias_settle_s;
    s.ctrl->rst_n = 1;
    s.ctrl->standby = 0;
    s.ctrl->reg_addr = 0;
    s.ctrl->reg_wdata = 0;
    s.ctrl->reg_we = 0;
    s.evaluate();
    s.ctrl->rst_n = 0;
    s.evaluate();
}

Loop::~Loop() {
    if (state_ && state_->ctrl) state_->ctrl->final();
}

// TIME
void Loop::run_for(double seconds) { state_->run_until(state_->t + seconds, *this); }
double Loop::time() const { return state_->t; }

// STIMULUS
void Loop::set_reset(bool asserted) {
    state_->reset_auto = false;
    state_->ctrl->rst_n = asserted ? 0 : 1;
    state_->evaluate();
}

void Loop::set_standby(bool on) {
    state_->ctrl->standby = on;
    state_->evaluate();
}

void Loop::set_reference(bool present) { state_->reference = present; }
void Loop::set_div_clk_stopped(bool stopped) { state_->div_stopped = stopped; }

void Loop::set_qvco_dead(bool dead) {
    state_->dead = dead;
    if (dead) state_->stop_qvco();
    else if (state_->effective().vco_en && !state_->running)
        state_->start_time = std::max(state_->t, state_->bias_ready) + state_->start_delay();
}

void Loop::force_wrong_sequence(int starts) { state_->wrong_starts = starts; }
void Loop::set_band_shift(double hz) { state_->shift_hz = hz; }

void Loop::force_vctrl(double volts) {
    state_->forced = true;
    state_->v_forced = volts;
    state_->clamp_filter();
}

void Loop::release_vctrl() { state_->forced = false; }

void Loop::set_count_offset(int counts, double hz_per_count) { state_->count_hz = counts * hz_per_count; }

void Loop::reg_write(int addr, int data) {
    State& s = *state_;
    s.ctrl->reg_addr = addr & 7;
    s.ctrl->reg_wdata = data & 0xff;
    s.ctrl->reg_we = 1;
    s.evaluate();
    run_for(2 / s.p.fref_hz);
    s.ctrl->reg_we = 0;
    s.evaluate();
}

int Loop::reg_read(int addr) {
    State& s = *state_;
    s.ctrl->reg_addr = addr & 7;
    s.evaluate();
    run_for(4 / s.p.fref_hz);
    return s.ctrl->reg_rdata;
}

// OBSERVERS
bool Loop::lock() const { return state_->out.lock; }
int Loop::bank() const { return state_->out.bank; }
double Loop::vctrl() const { return state_->vctrl_now(); }
double Loop::phase_error_ps() const { return state_->last_error_ps; }
double Loop::frequency_hz() const { return state_->running ? state_->frequency_at(state_->vctrl_now()) : 0.0; }
double Loop::frequency_error_hz() const { return frequency_hz() - state_->p.f_target(); }
CtrlOutputs Loop::outputs() const { return state_->out; }
int Loop::status() { return reg_read(kRegStatus); }
int Loop::version() { return reg_read(kRegVersion); }
bool Loop::qvco_running() const { return state_->running; }
bool Loop::seq_ok() const { return state_->seq_level; }
bool Loop::up_seen() const { return state_->up_flag; }
bool Loop::dn_seen() const { return state_->dn_flag; }
long Loop::reference_edges() const { return state_->ref_count; }
const Params& Loop::params() const { return state_->p; }

// ANALYSIS HOOKS
void Loop::override_logic(const CtrlOutputs& outputs) {
    State& s = *state_;
    CtrlOutputs before = s.effective();
    s.overridden = true;
    s.forced_out = outputs;
    s.apply(before, outputs);
}

void Loop::release_logic() {
    State& s = *state_;
    CtrlOutputs before = s.effective();
    s.overridden = false;
    s.apply(before, s.out);
}

void Loop::start_qvco_locked(double vctrl_volts) {
    State& s = *state_;
    s.v = s.v1 = vctrl_volts;
    s.start_time = kNever;
    s.running = true;
    s.seq_level = true;
    double f = s.frequency_at(vctrl_volts);
    double next = s.next_reference();
    if (!std::isfinite(next)) next = s.t;
    s.phase = -(next - s.t) * f;
    if (s.divider_on) {
        s.divider_waiting = false;
        s.div_next = std::ceil(s.phase) + kDivHalf;
    }
}

void Loop::shift_phase_ps(double ps) {
    State& s = *state_;
    if (s.running) s.phase -= ps * 1e-12 * s.frequency_at(s.vctrl_now());
}

void Loop::on_reference_edge(std::function<void(const Loop&)> callback) {
    state_->callback = std::move(callback);
}

}  // namespace boxqlock
