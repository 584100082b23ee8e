#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "loop.hpp"

using boxqlock::Loop;
using boxqlock::Params;

namespace {

// CTRL STATES AND FAIL CAUSES (status register)
enum State {
    kIdle = 0, kStart = 1, kSearch = 2, kAcqHelper = 3, kAcqSample = 4, kLocked = 5,
    kStandby = 6, kResume = 7, kPowerDown = 8, kFail = 9, kRestart = 10
};
enum Cause { kNone = 0, kSearchEdge = 1, kAcquire = 2, kSequence = 3, kClock = 4, kRail = 5 };

constexpr double kUs = 1e-6;
constexpr double kPoll = 0.1e-6;
constexpr double kWindow = 128 / 125e6;     // lock window at reset
constexpr double kColdStartLimit = 20e-6;   // the specification's cold start
constexpr double kFineCount = 7.8125e6;     // one count of a fine search window
constexpr std::uint64_t kSeed = 1;

struct Failure {
    std::string reason;
};

void require(bool condition, const std::string& reason) {
    if (!condition) throw Failure{reason};
}

std::string us(double seconds) {
    std::ostringstream text;
    text.precision(3);
    text << std::fixed << seconds / kUs << " us";
    return text.str();
}

int state_of(Loop& loop) { return loop.status() & 0x0f; }
int cause_of(Loop& loop) { return (loop.status() >> 4) & 0x07; }

// Runs in steps of kPoll until the condition holds; false after the given count of steps
bool run_until(Loop& loop, const std::function<bool()>& done, int steps) {
    for (int i = 0; i < steps; ++i) {
        if (done()) return true;
        loop.run_for(kPoll);
    }
    return done();
}

// Polls the status register (32 ns a read) until the ctrl reaches a state
bool run_to_state(Loop& loop, int state, int reads) {
    for (int i = 0; i < reads; ++i)
        if (state_of(loop) == state) return true;
    return false;
}

// True if lock is seen high at any step of kPoll
bool lock_seen(Loop& loop, int steps) {
    bool seen = false;
    for (int i = 0; i < steps; ++i) {
        loop.run_for(kPoll);
        seen = seen || loop.lock();
    }
    return seen;
}

// Code whose frequency at vmid is nearest to N fref
int nearest_code(const Params& p, double shift_hz) {
    int best = 0;
    for (int code = 1; code < 64; ++code)
        if (std::fabs(p.frequency(code, 0.85) + shift_hz - p.f_target()) <
            std::fabs(p.frequency(best, 0.85) + shift_hz - p.f_target()))
            best = code;
    return best;
}

std::string volts(double v) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f V", v);
    return text;
}

int window_steps_of(Loop& loop) { return (loop.reg_read(boxqlock::kRegControl) >> 6) & 3; }

bool in_window(const Loop& loop) {
    const Params& p = loop.params();
    return loop.vctrl() >= p.window_low_v() && loop.vctrl() <= p.window_high_v();
}

double cold_lock(Loop& loop) {
    require(run_until(loop, [&] { return loop.lock(); }, 400), "no lock within 40 us of reset");
    return loop.time();
}

void check_in_lock(Loop& loop, const std::string& where) {
    require(std::fabs(loop.frequency_error_hz()) < 100e3,
            where + ": lock high with the QVCO " + std::to_string(loop.frequency_error_hz()) + " Hz off");
    for (int i = 0; i < 50; ++i) {
        loop.run_for(kPoll);
        require(loop.lock(), where + ": lock fell within 5 us of rising");
    }
}

// CASES
std::string cold_start(const std::string& corner) {
    Params p = boxqlock::nominal_params(corner);
    Loop loop(p, kSeed);
    double t_lock = cold_lock(loop);
    check_in_lock(loop, "cold start");
    int code = loop.bank();
    int nearest = nearest_code(p, 0);
    double extra = std::fabs(p.frequency(code, 0.85) - p.f_target()) -
                   std::fabs(p.frequency(nearest, 0.85) - p.f_target());
    require(code == nearest || extra < kFineCount, "locked on code " + std::to_string(code) +
            ", nearest to 4.000 GHz at vmid is " + std::to_string(nearest));
    require(std::fabs(loop.vctrl() - 0.85) < 0.3, "lock voltage " + std::to_string(loop.vctrl()) + " V");
    require(t_lock < kColdStartLimit, "lock at " + us(t_lock));
    return "lock at " + us(t_lock) + ", code " + std::to_string(code) + " (nearest " +
           std::to_string(nearest) + "), vctrl " + std::to_string(loop.vctrl()).substr(0, 5) + " V";
}

std::string calibration_fails(double shift_hz, int end_code) {
    Params p = boxqlock::nominal_params("tt");
    Loop loop(p, kSeed);
    loop.set_band_shift(shift_hz);
    bool seen = lock_seen(loop, 300);
    require(!seen, "lock rose with 4.000 GHz outside every band");
    require(state_of(loop) == kFail, "state " + std::to_string(state_of(loop)) + " after 30 us, not FAIL");
    require(cause_of(loop) == kSearchEdge, "fail cause " + std::to_string(cause_of(loop)) + ", not the search");
    require(loop.bank() == end_code, "search ended at code " + std::to_string(loop.bank()));
    return "FAIL with cause search at code " + std::to_string(end_code);
}

std::string band_read_off(int counts) {
    Params p = boxqlock::nominal_params("tt");
    Loop loop(p, kSeed);
    loop.set_count_offset(counts);
    require(run_to_state(loop, kAcqHelper, 1000), "search did not end");
    int searched = loop.bank();
    loop.set_count_offset(0);
    double t_lock = cold_lock(loop);
    check_in_lock(loop, "after a band read off");
    return "search code " + std::to_string(searched) + ", locked on " + std::to_string(loop.bank()) +
           " at " + us(t_lock);
}

std::string wrong_sequence(int starts) {
    Params p = boxqlock::nominal_params("tt");
    Loop loop(p, kSeed);
    loop.force_wrong_sequence(starts);
    if (starts < 3) {
        double t_lock = cold_lock(loop);
        check_in_lock(loop, "after a wrong sequence");
        return "lock at " + us(t_lock);
    }
    require(!lock_seen(loop, 300), "lock rose after three wrong starts");
    require(state_of(loop) == kFail && cause_of(loop) == kSequence, "not FAIL with cause sequence");
    return "FAIL with cause sequence";
}

std::string div_stopped_in_lock() {
    Params p = boxqlock::nominal_params("tt");
    Loop loop(p, kSeed);
    cold_lock(loop);
    loop.run_for(0.5 * kWindow);
    loop.set_div_clk_stopped(true);
    double t_stop = loop.time();
    require(run_until(loop, [&] { return !loop.lock(); }, 25), "lock held 2.5 us after div_clk stopped");
    double t_fall = loop.time() - t_stop;
    require(!lock_seen(loop, 200), "lock rose again with div_clk stopped");
    return "lock fell " + us(t_fall) + " after the stop, state " + std::to_string(state_of(loop));
}

std::string dead_after_resume(bool qvco_dead) {
    Params p = boxqlock::nominal_params("tt");
    Loop loop(p, kSeed);
    cold_lock(loop);
    loop.set_standby(true);
    loop.run_for(2 * kUs);
    if (qvco_dead) loop.set_qvco_dead(true);
    else loop.set_div_clk_stopped(true);
    loop.set_standby(false);
    require(!lock_seen(loop, 300), "lock rose on a dead clock after RESUME");
    return "lock stayed low for 30 us, state " + std::to_string(state_of(loop)) + " cause " +
           std::to_string(cause_of(loop));
}

// Standby asked in a state other than LOCKED powers down and comes back through START
std::string standby_in(int state, const std::string& name) {
    Params p = boxqlock::nominal_params("tt");
    Loop loop(p, kSeed);
    if (state == kFail) loop.force_wrong_sequence(3);
    if (state == kRestart) loop.force_wrong_sequence(1);
    require(run_to_state(loop, state, 2000), name + " never reached");
    loop.set_standby(true);
    loop.run_for(0.5 * kUs);
    boxqlock::CtrlOutputs out = loop.outputs();
    require(state_of(loop) == kPowerDown, "standby in " + name + " gave state " + std::to_string(state_of(loop)));
    require(!out.vco_en && !out.div_en && !out.ss_en && !out.fll_en && !out.lock,
            "standby in " + name + " left an enable or lock high");
    loop.run_for(2 * kUs);
    loop.set_standby(false);
    require(run_to_state(loop, kStart, 20) || run_to_state(loop, kSearch, 20),
            "did not leave standby through START");
    double t_release = loop.time();
    double t_relock = cold_lock(loop) - t_release;
    check_in_lock(loop, "after standby in " + name);
    return "powered down, relocked " + us(t_relock) + " after release";
}

std::string standby_in_locked() {
    Params p = boxqlock::nominal_params("tt");
    Loop loop(p, kSeed);
    cold_lock(loop);
    loop.run_for(2 * kUs);
    int code = loop.bank();
    loop.set_standby(true);
    loop.run_for(0.1 * kUs);
    boxqlock::CtrlOutputs out = loop.outputs();
    require(state_of(loop) == kStandby, "standby in LOCKED gave state " + std::to_string(state_of(loop)));
    require(!out.ss_en && !out.fll_en && !out.vco_en && !out.div_en && !out.preset && !out.lock,
            "STANDBY outputs wrong");
    require(out.bank == code, "bank code lost in standby");
    loop.run_for(20 * kUs);
    loop.set_standby(false);
    double t_release = loop.time();
    bool restarted = false;
    require(run_until(loop, [&] {
                int s = state_of(loop);
                restarted = restarted || s == kStart || s == kSearch || s == kAcqHelper;
                return loop.lock();
            }, 60), "no relock within 6 us of the release");
    double t_relock = loop.time() - t_release;
    require(!restarted, "RESUME went through START, SEARCH or the helper");
    require(loop.bank() == code, "bank code changed over standby");
    check_in_lock(loop, "after RESUME");
    return "relock " + us(t_relock) + " after release, code " + std::to_string(code) + " kept";
}

std::string reference_removed() {
    Params p = boxqlock::nominal_params("tt");
    Loop loop(p, kSeed);
    cold_lock(loop);
    loop.run_for(1 * kUs);
    loop.set_reference(false);
    double t_off = loop.time();
    require(run_until(loop, [&] { return !loop.lock(); }, int(2 * kWindow / kPoll)),
            "lock held two windows after the reference was removed");
    double t_fall = loop.time() - t_off;
    require(!lock_seen(loop, 50), "lock rose again without the reference");
    return "lock fell " + us(t_fall) + " after removal";
}

// vctrl held at a rail with the QVCO 10 MHz fast: cycle slips every few windows
std::string vctrl_rail_offset() {
    Params p = boxqlock::nominal_params("tt");
    Loop loop(p, kSeed);
    cold_lock(loop);
    loop.run_for(1 * kUs);
    double rail = 1.30;
    double shift = p.f_target() + 10e6 - p.frequency(loop.bank(), rail);
    loop.set_band_shift(shift);
    loop.force_vctrl(rail);
    double t_force = loop.time();
    require(run_until(loop, [&] { return !loop.lock(); }, 150), "lock held 15 us at the rail 10 MHz off");
    double t_fall = loop.time() - t_force;
    int high_steps = 0;
    for (int i = 0; i < 400; ++i) {
        loop.run_for(kPoll);
        if (loop.lock()) ++high_steps;
    }
    require(high_steps < 150, "lock high for " + us(high_steps * kPoll) + " of the 40 us after the fall");
    return "lock fell " + us(t_fall) + " after forcing, high " + us(high_steps * kPoll) +
           " of the next 40 us, state " + std::to_string(state_of(loop));
}

// The search leaves the code right for the unshifted bands; the bands then move
// 15 MHz, so the helper pulls in without a rail step. The new lock voltage lies
// about 0.29 V from the old one, which may leave the window, so a window step
// is allowed and must bring vctrl inside it.
std::string helper_pull_in(double offset_hz) {
    Params p = boxqlock::nominal_params("tt");
    Loop loop(p, kSeed);
    require(run_to_state(loop, kAcqHelper, 1000), "search did not end");
    int code = loop.bank();
    loop.set_band_shift(offset_hz);
    double t_acquire = loop.time();
    require(run_until(loop, [&] { return loop.lock(); }, 150), "no lock within 15 us of ACQUIRE");
    double t_lock = loop.time() - t_acquire;
    int rail_steps = (loop.reg_read(boxqlock::kRegSearchResult) >> 6) & 3;
    int window_steps = window_steps_of(loop);
    require(rail_steps == 0, "the rail rule stepped the code on an ordinary pull-in");
    require(std::abs(loop.bank() - code) == window_steps && window_steps <= 1,
            "code " + std::to_string(code) + " to " + std::to_string(loop.bank()) + " with " +
                std::to_string(window_steps) + " window steps");
    require(in_window(loop), "lock at " + volts(loop.vctrl()) + ", outside the window");
    check_in_lock(loop, "after the pull-in");
    return "locked " + us(t_lock) + " after ACQUIRE on code " + std::to_string(loop.bank()) + " (" +
           std::to_string(window_steps) + " window step), vctrl " + volts(loop.vctrl());
}

// After the search the bands move so that the helper settles at v_lock on the
// searched code. Outside the window the code steps toward it.
std::string window_step(double v_lock, int expected_steps) {
    Params p = boxqlock::nominal_params("tt");
    Loop loop(p, kSeed);
    require(run_to_state(loop, kAcqHelper, 1000), "search did not end");
    int code = loop.bank();
    loop.set_band_shift(p.f_target() - p.frequency(code, v_lock));
    double t_acquire = loop.time();
    require(run_until(loop, [&] { return loop.lock(); }, 200), "no lock within 20 us of ACQUIRE");
    double t_lock = loop.time() - t_acquire;
    int window_steps = window_steps_of(loop);
    int rail_steps = (loop.reg_read(boxqlock::kRegSearchResult) >> 6) & 3;
    int moved = loop.bank() - code;
    int toward = v_lock > p.window_high_v() ? -expected_steps : expected_steps;
    require(rail_steps == 0, "a rail step");
    require(window_steps == expected_steps && moved == toward,
            "code " + std::to_string(code) + " to " + std::to_string(loop.bank()) + " with " +
                std::to_string(window_steps) + " window steps, expected " + std::to_string(expected_steps));
    require(in_window(loop), "lock at " + volts(loop.vctrl()) + ", outside the window");
    check_in_lock(loop, "after the window");
    return "helper settled at " + volts(v_lock) + " on code " + std::to_string(code) + ", locked " + us(t_lock) +
           " after ACQUIRE on code " + std::to_string(loop.bank()) + " at " + volts(loop.vctrl());
}

// With code steps disabled the ctrl locks where the helper settled
std::string window_without_steps() {
    Params p = boxqlock::nominal_params("tt");
    Loop loop(p, kSeed);
    loop.run_for(0.1 * kUs);
    loop.reg_write(boxqlock::kRegControl, 0x04);
    require(run_to_state(loop, kAcqHelper, 1000), "search did not end");
    int code = loop.bank();
    double v_lock = p.window_high_v() + 0.08;
    loop.set_band_shift(p.f_target() - p.frequency(code, v_lock));
    require(run_until(loop, [&] { return loop.lock(); }, 200), "no lock within 20 us of ACQUIRE");
    require(loop.bank() == code && window_steps_of(loop) == 0, "the code stepped with steps disabled");
    check_in_lock(loop, "outside the window");
    require((loop.reg_read(boxqlock::kRegControl) & 0x30) == 0x10, "control register does not show vctrl high");
    return "locked on code " + std::to_string(code) + " at " + volts(loop.vctrl()) + ", above the window";
}

// A band two codes off at vmid makes the helper rail, and ACQUIRE steps the code
std::string rail_steps_code() {
    Params p = boxqlock::nominal_params("tt");
    Loop loop(p, kSeed);
    require(run_to_state(loop, kAcqHelper, 1000), "search did not end");
    int code = loop.bank();
    double lsb = p.frequency(code, 0.85) - p.frequency(code + 1, 0.85);
    loop.set_band_shift(-2.5 * lsb);
    double t_lock = cold_lock(loop);
    int steps = (loop.reg_read(boxqlock::kRegSearchResult) >> 6) & 3;
    require(steps >= 1 && loop.bank() < code, "no code step toward the rail (code " +
            std::to_string(loop.bank()) + ", steps " + std::to_string(steps) + ")");
    check_in_lock(loop, "after a code step");
    return "code " + std::to_string(code) + " to " + std::to_string(loop.bank()) + " in " +
           std::to_string(steps) + " steps, lock at " + us(t_lock);
}

std::string registers() {
    Params p = boxqlock::nominal_params("tt");
    Loop loop(p, kSeed);
    loop.run_for(0.1 * kUs);   // the clk domain leaves reset two clk edges after rst_n
    require(loop.version() == 0x10, "version register reads " + std::to_string(loop.version()));
    require(loop.reg_read(boxqlock::kRegLockWindow) == 16, "lock window reset value");
    require(loop.reg_read(boxqlock::kRegLockTolerance) == 2, "lock tolerance reset value");
    loop.reg_write(boxqlock::kRegLockTolerance, 3);
    require(loop.reg_read(boxqlock::kRegLockTolerance) == 3, "lock tolerance write");
    loop.reg_write(boxqlock::kRegLockTolerance, 2);
    loop.reg_write(boxqlock::kRegVersion, 0x55);
    require(loop.version() == 0x10, "version register took a write");
    cold_lock(loop);
    int status = loop.status();
    require((status & 0x80) && (status & 0x0f) == kLocked, "status in lock reads " + std::to_string(status));
    int count = loop.reg_read(boxqlock::kRegLastCount);
    require(count == 128, "last count in lock reads " + std::to_string(count));

    // Manual band from the control register's start bit
    int code = loop.bank();
    loop.reg_write(boxqlock::kRegManualBand, code);
    loop.reg_write(boxqlock::kRegControl, 0x0f);
    loop.run_for(0.1 * kUs);
    require(!loop.lock(), "lock held over a restart");
    double t_start = loop.time();
    cold_lock(loop);
    require(loop.bank() == code, "manual band not used");
    require(loop.time() - t_start < 8 * kUs, "manual start took " + us(loop.time() - t_start));
    return "manual start locked in " + us(loop.time() - t_start);
}

}  // namespace

int main() {
    std::vector<std::pair<std::string, std::function<std::string()>>> cases = {
        {"cold_start_tt", [] { return cold_start("tt"); }},
        {"cold_start_ss", [] { return cold_start("ss"); }},
        {"cold_start_ff", [] { return cold_start("ff"); }},
        {"calibration_fails_fast", [] { return calibration_fails(1e9, 63); }},
        {"calibration_fails_slow", [] { return calibration_fails(-1e9, 0); }},
        {"band_read_count_high", [] { return band_read_off(1); }},
        {"band_read_count_low", [] { return band_read_off(-1); }},
        {"wrong_sequence_once", [] { return wrong_sequence(1); }},
        {"wrong_sequence_three", [] { return wrong_sequence(3); }},
        {"div_clk_stopped_in_lock", [] { return div_stopped_in_lock(); }},
        {"div_clk_stopped_after_resume", [] { return dead_after_resume(false); }},
        {"qvco_dead_after_resume", [] { return dead_after_resume(true); }},
        {"standby_in_start", [] { return standby_in(kStart, "START"); }},
        {"standby_in_restart", [] { return standby_in(kRestart, "RESTART"); }},
        {"standby_in_search", [] { return standby_in(kSearch, "SEARCH"); }},
        {"standby_in_acquire_helper", [] { return standby_in(kAcqHelper, "ACQUIRE helper"); }},
        {"standby_in_acquire_sample", [] { return standby_in(kAcqSample, "ACQUIRE sampling"); }},
        {"standby_in_fail", [] { return standby_in(kFail, "FAIL"); }},
        {"standby_in_locked_and_resume", [] { return standby_in_locked(); }},
        {"reference_removed", [] { return reference_removed(); }},
        {"vctrl_rail_10mhz_off", [] { return vctrl_rail_offset(); }},
        {"helper_pull_in_15mhz", [] { return helper_pull_in(15e6); }},
        {"helper_pull_in_minus_15mhz", [] { return helper_pull_in(-15e6); }},
        {"rail_steps_code", [] { return rail_steps_code(); }},
        {"window_above_steps_down", [] { return window_step(1.12, 1); }},
        {"window_below_steps_up", [] { return window_step(0.44, 1); }},
        {"window_high_edge_inside", [] { return window_step(boxqlock::nominal_params("tt").window_high_v() - 0.005, 0); }},
        {"window_high_edge_outside", [] { return window_step(boxqlock::nominal_params("tt").window_high_v() + 0.005, 1); }},
        {"window_low_edge_outside", [] { return window_step(boxqlock::nominal_params("tt").window_low_v() - 0.005, 1); }},
        {"window_without_code_steps", [] { return window_without_steps(); }},
        {"registers_and_manual_band", [] { return registers(); }},
    };

    int failures = 0;
    for (const auto& [name, run] : cases) {
        try {
            std::string detail = run();
            std::printf("case %s: PASS, %s\n", name.c_str(), detail.c_str());
        } catch (const Failure& failure) {
            ++failures;
            std::printf("case %s: FAIL, %s\n", name.c_str(), failure.reason.c_str());
        } catch (const std::exception& error) {
            ++failures;
            std::printf("case %s: FAIL, error: %s\n", name.c_str(), error.what());
        }
        std::fflush(stdout);
    }
    std::printf("failures = %d\n", failures);
    std::printf("cases = %zu\n", cases.size());
    return 0;
}
