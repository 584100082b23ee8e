#pragma once

#include <complex>
#include <string>
#include <utility>
#include <vector>

#include "params.hpp"

namespace boxqlock {

// LINEAR LOOP
struct Band {
    int code = 0;
    double v_lock = 0;      // V, where f(code, v) = N fref
    double kvco = 0;        // Hz/V at v_lock
};

struct BandLoop {
    Band band;
    double bw_hz = 0;       // open-loop unity-gain frequency
    double pm_deg = 0;
    double fll_pm_deg = 0;  // helper alone, worst of its up and down currents
};

double lock_phase(const Params& p);                  // rad, zero of the detector with negative slope
double detector_gain(const Params& p);               // A/rad at lock, K_d = -dq/dphase * fref
std::vector<double> detector_fit(const Params& p);    // C: mean, cos, sin, cos 2x, sin 2x of the charge
double loop_delay(const Params& p);                  // s, half a reference period plus the pulse delay
std::complex<double> filter_impedance(const Params& p, double f);
std::complex<double> open_loop(const Params& p, double kd, double kvco, double f);
std::complex<double> helper_open_loop(const Params& p, double current, double kvco, double f);

// Unity-gain frequency of a gain falling with f, and the phase margin there.
// Both return false when |L| does not cross 1 between 1 kHz and fref / 2.
bool crossover(const Params& p, double kd, double kvco, double& bw_hz, double& pm_deg);
bool helper_margin(const Params& p, double kvco, double& pm_deg);

std::vector<Band> usable_bands(const Params& p, double v_low = 0.40, double v_high = 1.30);

// SETTLING RANGE
// The lock-voltage window that the ctrl enforces, widened on each side by the
// comparator's trip tolerance. Throws when it leaves the measured vctrl grid.
constexpr double kWindowTolerance = 0.02;   // V, the vctrl_window bench's limit on each trip point
std::pair<double, double> settling_range(const Params& p);

// Every code whose band reaches N fref within [v_low, v_high], judged at both
// ends and on every grid segment between: one Band a point, v_lock the voltage
// judged (an end, or a segment's middle) and kvco the slope of f there.
std::vector<Band> settling_bands(const Params& p, double v_low, double v_high);
int band_count(const std::vector<Band>& bands);   // distinct codes
std::pair<Band, Band> extreme_kvco_bands(const std::vector<Band>& bands);   // lowest, highest; ties to the lower code
BandLoop analyse_band(const Params& p, const Band& band);

// Worst of a set. Bandwidth: the band with the least log margin to the 3 to 8 MHz
// window, most negative when outside it. Margins: the smallest. Ties go to the lower code.
const BandLoop& worst_bandwidth(const std::vector<BandLoop>& loops, double low_hz = 3e6, double high_hz = 8e6);
const BandLoop& worst_phase_margin(const std::vector<BandLoop>& loops);
const BandLoop& worst_helper_margin(const std::vector<BandLoop>& loops);

// NOISE
struct NoisePoint {
    double f = 0;
    double qvco = 0, pump = 0, sampler = 0, filter = 0, bias = 0, reference = 0;   // L(f), 1/Hz
    double total() const { return qvco + pump + sampler + filter + bias + reference; }
};

struct Jitter {
    double qvco = 0, pump = 0, sampler = 0, filter = 0, bias = 0, reference = 0, total = 0;   // s rms
    std::vector<NoisePoint> table;
};

Jitter integrate_jitter(const Params& p, const Band& band, double f_low = 10e3, double f_high = 100e6,
                        int points_per_decade = 200);

// Peak-to-peak timing from a supply tone of amplitude volts at each ripple
// frequency of the sweep, and the worst of them.
struct SupplyPoint {
    double f = 0;       // Hz, ripple
    double pp = 0;      // s, peak to peak
};
std::vector<SupplyPoint> supply_jitter_sweep(const Params& p, const Band& band, double volts = 10e-3,
                                             double f_low = 100e3, double f_high = 50e6, int points_per_decade = 50);
double supply_jitter_pp(const Params& p, const Band& band, double volts = 10e-3, double f_low = 100e3,
                        double f_high = 50e6, int points_per_decade = 50);

// EVENT RUNS
struct Settling {
    bool settled = false;
    double time_s = 0;       // from the reference (cold start: time 0; relock: standby released)
    double error_ps = 0;     // settled crossing error
    std::string why;         // when not settled
    int code = -1;           // bank in use at lock
    double lock_s = 0;       // when lock rose for the last time, on the same reference
};

// Cold start from reset with every band shifted by shift_hz.
Settling cold_start(const Params& p, double shift_hz, unsigned seed, double limit_s = 40e-6);

// Cold start whose bands move once the search has ended, by as much as puts the
// sampling loop's lock voltage on the searched code at v_settle.
Settling cold_start_moved(const Params& p, double v_settle, unsigned seed, double limit_s = 40e-6);

// Lock, standby for standby_s, release, and time the return to within 20 ps.
Settling relock(const Params& p, unsigned seed, double standby_s = 100e-6);

// Locked sampling loop alone at the band nearest vmid; error of the I crossing
// against its settled value at each reference edge after a step of step_ps.
std::vector<double> phase_step(const Params& p, double step_ps, int cycles);

// The same on a QVCO of straight tuning, N fref + kvco (vctrl - v_lock), such
// as the loop bench's fit gives to its settling run.
std::vector<double> phase_step(const Params& p, double step_ps, int cycles, double v_lock, double kvco);

Band nominal_band(const Params& p);                    // usable band whose lock voltage is nearest vmid
int nearest_code(const Params& p, double shift_hz);    // code whose f at vmid is nearest N fref

}  // namespace boxqlock
