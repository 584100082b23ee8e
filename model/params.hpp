#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace boxqlock {

class ParamError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Lock-voltage window of ip/vctrl_window.spice, whose string hangs on vmid
constexpr double kWindowVmid = 0.85;
constexpr double kWindowHighFraction = 0.18;   // of vdd - vmid, above vmid
constexpr double kWindowLowFraction = 0.60;    // of vmid

struct Params {
    std::string corner;
    double vdd_v = 0, temp_c = 0, fref_hz = 0;
    int n = 0;

    // QVCO tuning, f_code[code][j] at vctrl_grid_v[j]
    std::vector<double> vctrl_grid_v;
    std::map<int, std::vector<double>> f_code;

    // sampler and pump, charge per reference cycle against VCO phase
    std::vector<double> det_phase_rad, det_charge_c;
    double pulse_s = 0, pulse_delay_s = 0;

    double leak_a = 0;

    // helper
    double fll_up_a = 0, fll_dn_a = 0, fll_deadzone_s = 0;
    double fll_flag_up_s = 0, fll_flag_dn_s = 0;   // shortest detector pulse that sets up_seen, dn_seen

    // loop filter
    double r_ohm = 0, c1_f = 0, c2_f = 0;

    double bias_settle_s = 0, qvco_settle_s = 0;
    double pushing_hz_per_v = 0;

    // noise
    double isf_rms = 0, qmax_c = 0, tank_noise_a2_hz = 0, flicker_corner_hz = 0;
    double pump_noise_a2_hz = 0, sampler_noise_v2 = 0, det_slope_v_rad = 0;
    std::vector<double> bias_noise_f_hz, bias_noise_a2_hz;   // QVCO bias line, over at least 10 kHz to 100 MHz
    double bias_line_a = 0;                                  // line current at the noise run's operating point
    double bias_sens_hz_per_a = 0;
    double ref_pn_dbc_hz = 0;

    // A file may leave out a whole group: the helper and start-up times, which
    // only cold starts and relocks use, or the noise and supply sensitivities,
    // which only the jitter rows use.
    bool has_start = true, has_noise = true;

    double f_target() const { return n * fref_hz; }

    // trip points of vctrl_window
    double window_low_v() const { return kWindowLowFraction * kWindowVmid; }
    double window_high_v() const { return kWindowVmid + kWindowHighFraction * (vdd_v - kWindowVmid); }

    // f interpolated as 1/f^2 linearly in code, linearly in vctrl on the grid,
    // held at the end values outside the grid
    double frequency(int code, double vctrl) const;
    double kvco(int code, double vctrl) const;     // Hz/V, slope of the grid segment
    double det_charge(double phase_rad) const;     // periodic in 2 pi
    double det_gain() const;                       // -dq/dphase at 0, C/rad
    double bias_noise(double f) const;             // A^2/Hz, log-log between points, throws outside them
};

// Throws ParamError naming the file and line.
Params read_params(const std::string& path);
Params parse_params(const std::string& text, const std::string& name);

// Nominal first-cut values for "tt", "ss" or "ff", for use when no measured file is given.
Params nominal_params(const std::string& corner);

std::string format_params(const Params& p);

}  // namespace boxqlock
