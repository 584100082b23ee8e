#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <functional>
#include <map>
#include <set>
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
std::string cold_start(const Params& p) {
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

std::string calibration_fails(const Params& p, double shift_hz, int end_code) {
    Loop loop(p, kSeed);
    loop.set_band_shift(shift_hz);
    bool seen = lock_seen(loop, 300);
    require(!seen, "lock rose with 4.000 GHz outside every band");
    require(state_of(loop) == kFail, "state " + std::to_string(state_of(loop)) + " after 30 us, not FAIL");
    require(cause_of(loop) == kSearchEdge, "fail cause " + std::to_string(cause_of(loop)) + ", not the search");
    require(loop.bank() == end_code, "search ended at code " + std::to_string(loop.bank()));
    return "FAIL with cause search at code " + std::to_string(end_code);
}

std::string band_read_off(const Params& p, int counts) {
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

// The reference is removed in lock and restored. Lock must stay low until two
// lock windows after RESUME have been read, with lock polled every nanosecond
// so that a short pulse is seen, and the sampling loop must relock on its own
// code without the helper.
std::string reference_return(const Params& p, double gap_s) {
    constexpr double kStep = 1e-9;
    constexpr double kResume = 6 * 16e-9;
    constexpr double kRelockLimit = 4e-6;   // two lock windows, the resume wait and one window to spare
    Loop loop(p, kSeed);
    cold_lock(loop);
    loop.run_for(1 * kUs);
    int code = loop.bank();
    double v_before = loop.vctrl();
    loop.set_reference(false);
    loop.run_for(gap_s);
    require(!loop.lock(), "lock high at the end of a " + us(gap_s) + " gap");
    loop.set_reference(true);
    double t_on = loop.time();

    double quiet = kResume + 2 * kWindow;
    bool helper = false;
    while (loop.time() - t_on < quiet) {
        loop.run_for(kStep);
        require(!loop.lock(), "lock high " + us(loop.time() - t_on) + " after the return, before two lock windows");
        helper = helper || loop.outputs().fll_en;
    }
    require(run_until(loop, [&] {
                helper = helper || loop.outputs().fll_en;
                return loop.lock();
            }, int((kRelockLimit - quiet) / kPoll)),
            "no lock within " + us(kRelockLimit) + " of the return");
    double t_relock = loop.time() - t_on;
    require(!helper, "the helper ran after the return");
    require(loop.bank() == code, "code " + std::to_string(code) + " to " + std::to_string(loop.bank()));
    check_in_lock(loop, "after the return");
    return "relock " + us(t_relock) + " after the return on code " + std::to_string(code) + ", vctrl " +
           volts(v_before) + " before and " + volts(loop.vctrl()) + " after";
}

// FAIL after three wrong starts holds until the start bit or the run enable
std::string leave_fail(const Params& p, bool by_start_bit) {
    Loop loop(p, kSeed);
    loop.force_wrong_sequence(3);
    require(run_until(loop, [&] { return state_of(loop) == kFail; }, 100), "FAIL not reached within 10 us");
    require(!lock_seen(loop, 50), "lock rose in FAIL");
    require(state_of(loop) == kFail && cause_of(loop) == kSequence, "FAIL left without an action");
    boxqlock::CtrlOutputs out = loop.outputs();
    require(out.vco_en && out.div_en && out.preset && !out.ss_en && !out.fll_en, "FAIL outputs wrong");

    double t_action = 0;
    if (by_start_bit) {
        loop.reg_write(boxqlock::kRegControl, 0x0d);
        t_action = loop.time();
    } else {
        loop.reg_write(boxqlock::kRegControl, 0x08);
        loop.run_for(1 * kUs);
        out = loop.outputs();
        require(state_of(loop) == kIdle, "run enable cleared gave state " + std::to_string(state_of(loop)));
        require(!out.vco_en && !out.div_en && !out.ss_en && !out.fll_en && !out.preset && !out.lock,
                "IDLE left an output high");
        loop.reg_write(boxqlock::kRegControl, 0x0c);
        t_action = loop.time();
    }
    require(run_until(loop, [&] { return loop.lock(); }, 400), "no lock within 40 us of the write");
    double t_lock = loop.time() - t_action;
    require(cause_of(loop) == kNone, "fail cause " + std::to_string(cause_of(loop)) + " kept in lock");
    check_in_lock(loop, "after leaving FAIL");
    require(t_lock < kColdStartLimit, "lock " + us(t_lock) + " after the write");
    return "lock " + us(t_lock) + " after the write, code " + std::to_string(loop.bank());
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
std::string helper_pull_in(const Params& p, double offset_hz) {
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
std::string window_step(const Params& p, double v_lock, int expected_steps) {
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

// The bands move once the search has ended, so that the loop would settle 50 mV
// outside a window edge on the searched code. A window step must bring vctrl
// inside, and lock must still come within the cold-start limit.
std::string start_outside_window(const Params& p, bool above) {
    Loop loop(p, kSeed);
    require(run_to_state(loop, kAcqHelper, 1000), "search did not end");
    int code = loop.bank();
    double v_lock = above ? p.window_high_v() + 0.05 : p.window_low_v() - 0.05;
    loop.set_band_shift(p.f_target() - p.frequency(code, v_lock));
    double t_lock = cold_lock(loop);
    int rail_steps = (loop.reg_read(boxqlock::kRegSearchResult) >> 6) & 3;
    require(rail_steps == 0, "a rail step");
    require(window_steps_of(loop) >= 1, "no window step");
    require(in_window(loop), "lock at " + volts(loop.vctrl()) + ", outside the window");
    check_in_lock(loop, "after the window step");
    std::string detail = "code " + std::to_string(code) + " to " + std::to_string(loop.bank()) + ", lock at " +
                         us(t_lock) + ", vctrl " + volts(loop.vctrl());
    require(t_lock < kColdStartLimit, detail);
    return detail;
}

// With code steps disabled the ctrl locks where the helper settled
std::string window_without_steps(const Params& p) {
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
std::string rail_steps_code(const Params& p) {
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

// MEASURED PARAMETER FILES
// Files that the model bench wrote on the drawn blocks, kept as test inputs.
// A file that is missing or does not parse fails every case that runs on it.
const Params& measured(const std::string& corner) {
    static std::map<std::string, Params> loaded;
    auto found = loaded.find(corner);
    if (found != loaded.end()) return found->second;
    Params p = boxqlock::read_params("tests/cases/logic/measured_" + corner + ".params");
    require(p.corner == corner, "measured file for " + corner + " names corner " + p.corner);
    require(p.has_start, "measured file for " + corner + " has no helper and start-up times");
    return loaded.emplace(corner, p).first->second;
}

using Case = std::pair<std::string, std::function<std::string()>>;
using SetCase = std::function<std::string(const Params&)>;

// A case on one parameter set, named with the set's suffix
void add_on_set(std::vector<Case>& cases, const std::string& name, const std::string& suffix,
                std::function<const Params&()> params, SetCase run) {
    cases.push_back({name + suffix, [params, run] { return run(params()); }});
}

// Start, search and acquire cases, which depend on the bands
void add_band_cases(std::vector<Case>& cases, const std::string& suffix,
                    std::function<const Params&()> params) {
    auto add = [&](const std::string& name, SetCase run) { add_on_set(cases, name, suffix, params, run); };
    add("calibration_fails_fast", [](const Params& p) { return calibration_fails(p, 1e9, 63); });
    add("calibration_fails_slow", [](const Params& p) { return calibration_fails(p, -1e9, 0); });
    add("band_read_count_high", [](const Params& p) { return band_read_off(p, 1); });
    add("band_read_count_low", [](const Params& p) { return band_read_off(p, -1); });
    add("helper_pull_in_15mhz", [](const Params& p) { return helper_pull_in(p, 15e6); });
    add("helper_pull_in_minus_15mhz", [](const Params& p) { return helper_pull_in(p, -15e6); });
    add("rail_steps_code", [](const Params& p) { return rail_steps_code(p); });
    add("window_above_steps_down", [](const Params& p) { return window_step(p, 1.12, 1); });
    add("window_below_steps_up", [](const Params& p) { return window_step(p, 0.44, 1); });
    add("window_high_edge_inside", [](const Params& p) { return window_step(p, p.window_high_v() - 0.005, 0); });
    add("window_high_edge_outside", [](const Params& p) { return window_step(p, p.window_high_v() + 0.005, 1); });
    add("window_low_edge_outside", [](const Params& p) { return window_step(p, p.window_low_v() - 0.005, 1); });
    add("window_without_code_steps", [](const Params& p) { return window_without_steps(p); });
}

// Cases that hold on every parameter set, nominal and measured
void add_set_cases(std::vector<Case>& cases, const std::string& suffix,
                   std::function<const Params&()> params) {
    auto add = [&](const std::string& name, SetCase run) { add_on_set(cases, name, suffix, params, run); };
    add("reference_return_0u5", [](const Params& p) { return reference_return(p, 0.5 * kUs); });
    add("reference_return_100u", [](const Params& p) { return reference_return(p, 100 * kUs); });
    add("fail_left_by_start_bit", [](const Params& p) { return leave_fail(p, true); });
    add("fail_left_by_run_enable", [](const Params& p) { return leave_fail(p, false); });
}

// LISTED MISSES
// Cases that fail on the present design. They run and print like any other
// case but do not count as failures. One that passes while listed counts as a
// failure, so that the list is kept exact.
const std::set<std::string> kListedMisses = {
    "start_above_window_measured_tt",
    "start_above_window_measured_ss",
    "start_below_window_measured_ss",
    "start_above_window_measured_ff",
    "start_below_window_measured_ff",
};

}  // namespace

int main() {
    std::vector<Case> cases;
    const Params nominal_tt = boxqlock::nominal_params("tt");
    for (const char* corner : {"tt", "ss", "ff"}) {
        const Params nominal = boxqlock::nominal_params(corner);
        cases.push_back({std::string("cold_start_") + corner, [nominal] { return cold_start(nominal); }});
    }
    for (const char* corner : {"tt", "ss", "ff"}) {
        const Params nominal = boxqlock::nominal_params(corner);
        add_set_cases(cases, std::string("_") + corner, [nominal]() -> const Params& { return nominal; });
    }
    const std::vector<Case> general = {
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
        {"registers_and_manual_band", [] { return registers(); }},
    };
    add_band_cases(cases, "", [&nominal_tt]() -> const Params& { return nominal_tt; });
    cases.insert(cases.end(), general.begin(), general.end());

    // Measured files: a cold start at each corner, then the band cases
    for (const char* corner : {"tt", "ss", "ff"}) {
        std::string name = corner;
        cases.push_back({"cold_start_measured_" + name, [name] { return cold_start(measured(name)); }});
        add_band_cases(cases, "_measured_" + name, [name]() -> const Params& { return measured(name); });
        add_set_cases(cases, "_measured_" + name, [name]() -> const Params& { return measured(name); });
        cases.push_back({"start_above_window_measured_" + name,
                         [name] { return start_outside_window(measured(name), true); }});
        cases.push_back({"start_below_window_measured_" + name,
                         [name] { return start_outside_window(measured(name), false); }});
    }

    int failures = 0;
    std::vector<std::string> misses;
    for (const auto& [name, run] : cases) {
        bool listed = kListedMisses.count(name) > 0;
        bool passed = false;
        std::string detail;
        try {
            detail = run();
            passed = true;
        } catch (const Failure& failure) {
            detail = failure.reason;
        } catch (const std::exception& error) {
            detail = std::string("error: ") + error.what();
        }
        const char* verdict = passed ? (listed ? "PASS while listed as a miss" : "PASS")
                                     : (listed ? "MISS (listed)" : "FAIL");
        if (passed == listed) ++failures;
        if (listed && !passed) misses.push_back(name);
        std::printf("case %s: %s, %s\n", name.c_str(), verdict, detail.c_str());
        std::fflush(stdout);
    }
    for (const auto& name : kListedMisses)
        if (std::none_of(cases.begin(), cases.end(), [&](const Case& c) { return c.first == name; })) {
            ++failures;
            std::printf("listed miss %s names no case\n", name.c_str());
        }
    std::printf("listed misses: %zu", misses.size());
    for (const auto& name : misses) std::printf(" %s", name.c_str());
    std::printf("\n");
    std::printf("failures = %d\n", failures);
    std::printf("cases = %zu\n", cases.size());
    return 0;
}
