#pragma once

#include <cstdint>
#include <functional>
#include <memory>

#include "params.hpp"

namespace boxqlock {

struct CtrlOutputs {
    bool vco_en = false;
    bool div_en = false;
    bool ss_en = false;
    bool fll_en = false;
    bool fll_clear = false;
    bool preset = false;
    bool lock = false;
    int bank = 0;
};

// Register map of ctrl
enum Register : int {
    kRegControl = 0,
    kRegManualBand = 1,
    kRegStatus = 2,
    kRegLastCount = 3,
    kRegLockWindow = 4,
    kRegLockTolerance = 5,
    kRegSearchResult = 6,
    kRegVersion = 7,
};

// Event-driven loop around the Verilated ctrl. Time starts at 0 with rst_n
// asserted, and rst_n is released at 36 ns, between clk edges.
class Loop {
public:
    Loop(const Params& params, std::uint64_t seed);
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    // TIME
    void run_for(double seconds);
    double time() const;

    // STIMULUS
    void set_reset(bool asserted);              // rst_n low while asserted
    void set_standby(bool on);                  // the ctrl's standby input
    void set_reference(bool present);           // removing it also stops clk, which refpath makes from it
    void set_div_clk_stopped(bool stopped);     // div32 held at its level
    void set_qvco_dead(bool dead);              // never starts, and stops if running
    void force_wrong_sequence(int starts);      // seq_ok low after each of the next starts
    void set_band_shift(double hz);             // added to every band
    void force_vctrl(double volts);             // both filter nodes held, e.g. at a rail
    void release_vctrl();

    // A band read off by counts: the QVCO frequency is moved by counts * hz_per_count
    // (one count of a 128-cycle div32 window is 31.25 MHz), on top of set_band_shift.
    void set_count_offset(int counts, double hz_per_count = 31.25e6);

    // Register port. A write holds reg_we over one clk rising edge. A read sets
    // reg_addr and returns reg_rdata two clk cycles later. Both advance time.
    void reg_write(int addr, int data);
    int reg_read(int addr);

    // OBSERVERS
    bool lock() const;
    int bank() const;
    double vctrl() const;
    double phase_error_ps() const;      // I crossing minus the last reference edge, NaN when not sampling
    double frequency_hz() const;        // 0 while the QVCO is off
    double frequency_error_hz() const;  // frequency_hz() - N fref
    CtrlOutputs outputs() const;
    int status();                       // reg_read(kRegStatus)
    int version();                      // reg_read(kRegVersion)
    bool qvco_running() const;
    bool seq_ok() const;
    bool up_seen() const;
    bool dn_seen() const;
    long reference_edges() const;

    // ANALYSIS HOOKS
    // Replace the ctrl's outputs by fixed values (the ctrl keeps running unseen).
    void override_logic(const CtrlOutputs& outputs);
    void release_logic();
    // Start the QVCO at once with its I crossing on the next reference edge.
    void start_qvco_locked(double vctrl_volts);
    // Move the I crossing later by ps (negative: earlier).
    void shift_phase_ps(double ps);
    // Called after every reference edge has been processed.
    void on_reference_edge(std::function<void(const Loop&)> callback);

    const Params& params() const;

private:
    struct State;
    std::unique_ptr<State> state_;
};

}  // namespace boxqlock
