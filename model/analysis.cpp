#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "loop.hpp"

namespace boxqlock {

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr double kBoltzmann = 1.380649e-23;
constexpr double kVmid = 0.85;
constexpr double kWithin = 20e-12;      // settled phase window
constexpr int kSettledEdges = 100;      // edges averaged for the settled phase
constexpr double kHoldCold = 5e-6;      // lock held before a cold start is judged
constexpr double kHoldRelock = 4e-6;    // the same after standby

using cplx = std::complex<double>;

double sinc(double x) { return std::fabs(x) < 1e-12 ? 1.0 : std::sin(x) / x; }

}  // namespace

// DETECTOR
double lock_phase(const Params& p) {
    // nearest zero crossing to 0 with falling charge, scanned both ways
    const int steps = 3600;
    double step = kPi / steps;
    for (int k = 0; k < steps; ++k) {
        for (double sign : {1.0, -1.0}) {
            double a = sign * k * step, b = sign * (k + 1) * step;
            double lo = std::min(a, b), hi = std::max(a, b);
            double q_lo = p.det_charge(lo), q_hi = p.det_charge(hi);
            if (q_lo >= 0 && q_hi <= 0 && q_lo != q_hi) return lo + (hi - lo) * q_lo / (q_lo - q_hi);
        }
    }
    throw std::runtime_error("detector: no falling zero crossing of det_charge_c");
}

// The chord between the two table points either side of lock errs by up to
// 20 % with where lock falls on the 40 deg grid. The sampled sine makes the
// charge smooth and periodic, so the slope is read from a least-squares fit of
// the mean and two harmonics over the whole table instead.
std::vector<double> detector_fit(const Params& p) {
    const auto& x = p.det_phase_rad;
    const auto& y = p.det_charge_c;
    const int terms = 5;
    if (x.size() < std::size_t(terms) || y.size() != x.size())
        throw std::runtime_error("detector: the fit needs at least 5 points with a charge each");
    double widest = x.front() + 2 * kPi - x.back();
    for (std::size_t j = 1; j < x.size(); ++j) widest = std::max(widest, x[j] - x[j - 1]);
    if (!(widest < kPi / 2))
        throw std::runtime_error("detector: the table leaves a gap of " + std::to_string(widest * 180 / kPi) +
                                 " deg, too wide for the fit");

    // normal equations, solved by elimination with partial pivoting
    double a[terms][terms + 1] = {};
    for (std::size_t j = 0; j < x.size(); ++j) {
        double basis[terms] = {1, std::cos(x[j]), std::sin(x[j]), std::cos(2 * x[j]), std::sin(2 * x[j])};
        for (int r = 0; r < terms; ++r) {
            for (int c = 0; c < terms; ++c) a[r][c] += basis[r] * basis[c];
            a[r][terms] += basis[r] * y[j];
        }
    }
    for (int c = 0; c < terms; ++c) {
        int pivot = c;
        for (int r = c + 1; r < terms; ++r)
            if (std::fabs(a[r][c]) > std::fabs(a[pivot][c])) pivot = r;
        if (!(std::fabs(a[pivot][c]) > 1e-9 * x.size())) throw std::runtime_error("detector: the fit is singular");
        std::swap(a[c], a[pivot]);
        for (int r = 0; r < terms; ++r) {
            if (r == c) continue;
            double factor = a[r][c] / a[c][c];
            for (int k = c; k <= terms; ++k) a[r][k] -= factor * a[c][k];
        }
    }
    std::vector<double> coefficients(terms);
    for (int c = 0; c < terms; ++c) coefficients[c] = a[c][terms] / a[c][c];
    return coefficients;
}

double detector_gain(const Params& p) {
    std::vector<double> k = detector_fit(p);
    auto charge = [&](double x) {
        return k[0] + k[1] * std::cos(x) + k[2] * std::sin(x) + k[3] * std::cos(2 * x) + k[4] * std::sin(2 * x);
    };
    auto slope = [&](double x) {
        return -k[1] * std::sin(x) + k[2] * std::cos(x) - 2 * k[3] * std::sin(2 * x) + 2 * k[4] * std::cos(2 * x);
    };

    // Newton from the table's own zero; the fit's zero must lie within 30 deg of it
    double start = lock_phase(p), phase = start;
    for (int step = 0; step < 50; ++step) {
        double dq = slope(phase);
        if (!(dq < 0)) break;
        phase -= charge(phase) / dq;
    }
    if (!(std::fabs(charge(phase)) <= 1e-9 * (std::fabs(k[1]) + std::fabs(k[2])) && slope(phase) < 0 &&
          std::fabs(phase - start) < kPi / 6))
        throw std::runtime_error("detector: the fit has no falling zero within 30 deg of the table's");
    return -slope(phase) * p.fref_hz;
}

double loop_delay(const Params& p) { return 0.5 / p.fref_hz + p.pulse_delay_s; }

// LOOP GAIN
cplx filter_impedance(const Params& p, double f) {
    cplx s(0, 2 * kPi * f);
    double ct = p.c1_f + p.c2_f, cs = p.c1_f * p.c2_f / ct;
    return (1.0 + s * p.r_ohm * p.c1_f) / (s * ct * (1.0 + s * p.r_ohm * cs));
}

// L(s) = K_d Z(s) 2 pi Kvco / s, with the hold as e^{-s T/2} sinc(w T/2) and the pulse delay
cplx open_loop(const Params& p, double kd, double kvco, double f) {
    double w = 2 * kPi * f, period = 1 / p.fref_hz;
    cplx s(0, w);
    cplx delay = std::exp(-s * loop_delay(p)) * sinc(w * period / 2);
    return kd * filter_impedance(p, f) * 2.0 * kPi * kvco / s * delay;
}

// Helper: K = I / (2 pi) on div32 phase, the VCO phase divided by N
cplx helper_open_loop(const Params& p, double current, double kvco, double f) {
    double w = 2 * kPi * f, period = 1 / p.fref_hz;
    cplx s(0, w);
    cplx delay = std::exp(-s * (period / 2)) * sinc(w * period / 2);
    return current / (2 * kPi) * filter_impedance(p, f) * 2.0 * kPi * kvco / (s * double(p.n)) * delay;
}

namespace {

template <class Gain>
bool unity(const Params& p, Gain gain, double& f_unity, double& pm_deg) {
    double lo = 1e3, hi = p.fref_hz / 2;
    if (!(std::abs(gain(lo)) > 1) || !(std::abs(gain(hi)) < 1)) return false;
    for (int k = 0; k < 200; ++k) {
        double mid = std::sqrt(lo * hi);
        if (std::abs(gain(mid)) > 1) lo = mid;
        else hi = mid;
    }
    f_unity = std::sqrt(lo * hi);
    pm_deg = 180.0 + std::arg(gain(f_unity)) * 180.0 / kPi;
    // arg is in (-180, 180]: a delay past 180 deg would wrap, so unwrap from 1 kHz
    double phase = std::arg(gain(1e3)), last = phase;
    for (int k = 1; k <= 2000; ++k) {
        double f = 1e3 * std::pow(f_unity / 1e3, k / 2000.0);
        double now = std::arg(gain(f));
        double jump = now - last;
        if (jump > kPi) jump -= 2 * kPi;
        if (jump < -kPi) jump += 2 * kPi;
        phase += jump;
        last = now;
    }
    pm_deg = 180.0 + phase * 180.0 / kPi;
    return true;
}

}  // namespace

bool crossover(const Params& p, double kd, double kvco, double& bw_hz, double& pm_deg) {
    return unity(p, [&](double f) { return open_loop(p, kd, kvco, f); }, bw_hz, pm_deg);
}

bool helper_margin(const Params& p, double kvco, double& pm_deg) {
    double worst = 1e9;
    for (double current : {std::fabs(p.fll_up_a), std::fabs(p.fll_dn_a)}) {
        double f_unity = 0, margin = 0;
        if (!unity(p, [&](double f) { return helper_open_loop(p, current, kvco, f); }, f_unity, margin))
            return false;
        worst = std::min(worst, margin);
    }
    pm_deg = worst;
    return true;
}

// BANDS
std::vector<Band> usable_bands(const Params& p, double v_low, double v_high) {
    std::vector<Band> bands;
    double target = p.f_target();
    for (int code = 0; code < 64; ++code) {
        double f_low = p.frequency(code, v_low), f_high = p.frequency(code, v_high);
        if (!(f_low <= target && target <= f_high)) continue;
        double lo = v_low, hi = v_high;
        for (int k = 0; k < 60; ++k) {
            double mid = 0.5 * (lo + hi);
            if (p.frequency(code, mid) < target) lo = mid;
            else hi = mid;
        }
        Band band;
        band.code = code;
        band.v_lock = 0.5 * (lo + hi);
        double h = 5e-3;
        band.kvco = (p.frequency(code, band.v_lock + h) - p.frequency(code, band.v_lock - h)) / (2 * h);
        bands.push_back(band);
    }
    return bands;
}

std::pair<double, double> settling_range(const Params& p) {
    double low = p.window_low_v() - kWindowTolerance, high = p.window_high_v() + kWindowTolerance;
    const auto& grid = p.vctrl_grid_v;
    if (grid.empty() || !(low < high) || low < grid.front() || high > grid.back())
        throw std::runtime_error("the settling range " + std::to_string(low) + " to " + std::to_string(high) +
                                 " V leaves the measured vctrl grid");
    return {low, high};
}

std::vector<Band> settling_bands(const Params& p, double v_low, double v_high) {
    if (!(v_low < v_high)) throw std::runtime_error("settling range: the low end is not below the high end");
    std::vector<double> points = {v_low};
    for (double v : p.vctrl_grid_v)
        if (v > v_low && v < v_high) points.push_back(v);
    points.push_back(v_high);

    std::vector<Band> bands;
    double target = p.f_target();
    for (int code = 0; code < 64; ++code) {
        if (!(p.frequency(code, v_low) <= target && target <= p.frequency(code, v_high))) continue;
        for (std::size_t k = 1; k < points.size(); ++k) {
            double a = points[k - 1], b = points[k];
            Band band;
            band.code = code;
            band.kvco = (p.frequency(code, b) - p.frequency(code, a)) / (b - a);
            band.v_lock = k == 1 ? a : 0.5 * (a + b);
            bands.push_back(band);
            if (k + 1 == points.size()) {
                band.v_lock = b;
                bands.push_back(band);
            }
        }
    }
    return bands;
}

int band_count(const std::vector<Band>& bands) {
    std::vector<int> codes;
    for (const auto& band : bands)
        if (std::find(codes.begin(), codes.end(), band.code) == codes.end()) codes.push_back(band.code);
    return int(codes.size());
}

std::pair<Band, Band> extreme_kvco_bands(const std::vector<Band>& bands) {
    if (bands.empty()) throw std::runtime_error("no band covers N fref within 0.40 to 1.30 V");
    Band low = bands.front(), high = bands.front();
    for (const auto& band : bands) {
        if (band.kvco < low.kvco || (band.kvco == low.kvco && band.code < low.code)) low = band;
        if (band.kvco > high.kvco || (band.kvco == high.kvco && band.code < high.code)) high = band;
    }
    return {low, high};
}

BandLoop analyse_band(const Params& p, const Band& band) {
    BandLoop loop;
    loop.band = band;
    if (!crossover(p, detector_gain(p), band.kvco, loop.bw_hz, loop.pm_deg))
        throw std::runtime_error("code " + std::to_string(band.code) + ": the sampling loop gain does not cross 1");
    if (!helper_margin(p, band.kvco, loop.fll_pm_deg))
        throw std::runtime_error("code " + std::to_string(band.code) + ": the helper loop gain does not cross 1");
    return loop;
}

int nearest_code(const Params& p, double shift_hz) {
    int best = 0;
    for (int code = 1; code < 64; ++code) {
        double distance = std::fabs(p.frequency(code, kVmid) + shift_hz - p.f_target());
        if (distance < std::fabs(p.frequency(best, kVmid) + shift_hz - p.f_target())) best = code;
    }
    return best;
}

Band nominal_band(const Params& p) {
    auto bands = usable_bands(p);
    if (bands.empty()) throw std::runtime_error("no band covers N fref within 0.40 to 1.30 V");
    return *std::min_element(bands.begin(), bands.end(), [](const Band& a, const Band& b) {
        double da = std::fabs(a.v_lock - kVmid), db = std::fabs(b.v_lock - kVmid);
        return da != db ? da < db : a.code < b.code;
    });
}

// WORST OF A SET
namespace {

template <class Key>
const BandLoop& smallest(const std::vector<BandLoop>& loops, Key key) {
    if (loops.empty()) throw std::runtime_error("no band to judge");
    const BandLoop* best = &loops.front();
    for (const auto& loop : loops) {
        double a = key(loop), b = key(*best);
        if (a < b || (a == b && loop.band.code < best->band.code)) best = &loop;
    }
    return *best;
}

}  // namespace

const BandLoop& worst_bandwidth(const std::vector<BandLoop>& loops, double low_hz, double high_hz) {
    return smallest(loops, [&](const BandLoop& loop) {
        return std::min(std::log(loop.bw_hz / low_hz), std::log(high_hz / loop.bw_hz));
    });
}

const BandLoop& worst_phase_margin(const std::vector<BandLoop>& loops) {
    return smallest(loops, [](const BandLoop& loop) { return loop.pm_deg; });
}

const BandLoop& worst_helper_margin(const std::vector<BandLoop>& loops) {
    return smallest(loops, [](const BandLoop& loop) { return loop.fll_pm_deg; });
}

// A parameter file written for the phase step or the relock leaves out the
// groups that those runs don't need, so an analysis that needs one refuses it.
static void need(bool present, const char* group, const char* analysis) {
    if (!present) throw std::runtime_error(std::string(analysis) + " needs the parameter file's " + group);
}

// NOISE
// One-sided phase noise densities S (rad^2/Hz) become L = S / 2.
Jitter integrate_jitter(const Params& p, const Band& band, double f_low, double f_high, int points_per_decade) {
    need(p.has_noise, "noise and supply sensitivities", "the jitter");
    double kd = detector_gain(p);
    double kelvin = p.temp_c + 273.15;
    double f0 = p.f_target();
    double duty = p.pulse_s * p.fref_hz;
    double slope = p.det_slope_v_rad;
    double ct = p.c1_f + p.c2_f;
    int count = int(std::ceil(std::log10(f_high / f_low) * points_per_decade));

    Jitter result;
    for (int k = 0; k <= count; ++k) {
        NoisePoint point;
        double f = f_low * std::pow(f_high / f_low, double(k) / count);
        double w = 2 * kPi * f;
        cplx gain = open_loop(p, kd, band.kvco, f);
        double high_pass = std::norm(1.0 / (1.0 + gain));   // |1 - H|^2
        double low_pass = std::norm(gain / (1.0 + gain));   // |H|^2
        point.f = f;

        // QVCO from the ISF, with a 1/f^3 part below the flicker corner
        double free_run = p.isf_rms * p.isf_rms * p.tank_noise_a2_hz / (2 * p.qmax_c * p.qmax_c * w * w);
        point.qvco = free_run * (1 + p.flicker_corner_hz / f) * high_pass;

        // pump noise while the pulse is on, referred through K_d
        point.pump = 0.5 * p.pump_noise_a2_hz * duty / (kd * kd) * low_pass;

        // one kT/C sample a reference cycle, white up to fref / 2
        point.sampler = 0.5 * (2 * p.sampler_noise_v2 / (slope * slope * p.fref_hz)) * low_pass;

        // 4kTR in the R-C1 branch, divided onto vctrl by C2
        cplx s(0, w);
        double division = std::norm(p.c1_f / (ct + s * p.r_ohm * p.c1_f * p.c2_f));
        double s_v = 4 * kBoltzmann * kelvin * p.r_ohm * division;
        point.filter = 0.5 * s_v * band.kvco * band.kvco / (f * f) * high_pass;

        // tail bias current noise as frequency noise
        double s_f = p.bias_noise(f) * p.bias_sens_hz_per_a * p.bias_sens_hz_per_a;
        point.bias = 0.5 * s_f / (f * f) * high_pass;

        // reference floor times N^2
        point.reference = std::pow(10.0, p.ref_pn_dbc_hz / 10) * p.n * p.n * low_pass;
        result.table.push_back(point);
    }

    auto integrate = [&](auto value) {
        double sum = 0;
        for (std::size_t k = 1; k < result.table.size(); ++k) {
            const auto& a = result.table[k - 1];
            const auto& b = result.table[k];
            sum += 0.5 * (value(a) + value(b)) * (b.f - a.f);
        }
        return std::sqrt(2 * sum) / (2 * kPi * f0);
    };
    result.qvco = integrate([](const NoisePoint& x) { return x.qvco; });
    result.pump = integrate([](const NoisePoint& x) { return x.pump; });
    result.sampler = integrate([](const NoisePoint& x) { return x.sampler; });
    result.filter = integrate([](const NoisePoint& x) { return x.filter; });
    result.bias = integrate([](const NoisePoint& x) { return x.bias; });
    result.reference = integrate([](const NoisePoint& x) { return x.reference; });
    result.total = integrate([](const NoisePoint& x) { return x.total(); });
    return result;
}

std::vector<SupplyPoint> supply_jitter_sweep(const Params& p, const Band& band, double volts, double f_low,
                                             double f_high, int points_per_decade) {
    need(p.has_noise, "noise and supply sensitivities", "the supply jitter");
    double kd = detector_gain(p);
    double f0 = p.f_target();
    int count = int(std::ceil(std::log10(f_high / f_low) * points_per_decade));
    std::vector<SupplyPoint> sweep;
    for (int k = 0; k <= count; ++k) {
        double f = count > 0 ? f_low * std::pow(f_high / f_low, double(k) / count) : f_low;
        double deviation = std::fabs(p.pushing_hz_per_v) * volts / f;   // rad, free running, either sign of pushing
        double closed = deviation * std::abs(1.0 / (1.0 + open_loop(p, kd, band.kvco, f)));
        sweep.push_back({f, 2 * closed / (2 * kPi * f0)});
    }
    return sweep;
}

double supply_jitter_pp(const Params& p, const Band& band, double volts, double f_low, double f_high,
                        int points_per_decade) {
    double worst = 0;
    for (const auto& point : supply_jitter_sweep(p, band, volts, f_low, f_high, points_per_decade))
        worst = std::max(worst, point.pp);
    return worst;
}

// EVENT RUNS
namespace {

struct Edge {
    double t;
    double error;    // s, NaN when not sampling
    bool sampling;   // ss_en and QVCO running
    bool lock;
};

// Last edge at or after `from` that was outside the window, against the mean of the last edges.
Settling judge(const std::vector<Edge>& edges, double from, double fref) {
    Settling result;
    if (edges.size() < kSettledEdges) {
        result.why = "too few reference edges";
        return result;
    }
    double sum = 0;
    for (std::size_t k = edges.size() - kSettledEdges; k < edges.size(); ++k) {
        const Edge& edge = edges[k];
        if (!edge.sampling || !edge.lock || std::isnan(edge.error)) {
            result.why = "not locked over the last " + std::to_string(kSettledEdges) + " reference edges";
            return result;
        }
        sum += edge.error;
    }
    double settled = sum / kSettledEdges;
    double last_out = from;
    for (const Edge& edge : edges) {
        if (edge.t < from) continue;
        bool inside = edge.sampling && !std::isnan(edge.error) && std::fabs(edge.error - settled) <= kWithin;
        if (!inside) last_out = edge.t + 1 / fref;
    }
    if (last_out > edges[edges.size() - kSettledEdges].t) {
        result.why = "still outside 20 ps at the end of the run";
        return result;
    }
    result.settled = true;
    result.time_s = last_out - from;
    result.error_ps = settled * 1e12;
    return result;
}

void record(Loop& loop, std::vector<Edge>& edges) {
    loop.on_reference_edge([&edges](const Loop& l) {
        CtrlOutputs out = l.outputs();
        bool sampling = out.ss_en && l.qvco_running();
        edges.push_back({l.time(), l.phase_error_ps() * 1e-12, sampling, out.lock});
    });
}

// Run until lock has been high for hold_s, or the limit. rose is when it last rose.
bool run_to_lock(Loop& loop, double hold_s, double limit_s, double* rose = nullptr) {
    double step = 0.25e-6, lock_since = -1;
    while (loop.time() < limit_s) {
        loop.run_for(step);
        if (loop.lock()) {
            if (lock_since < 0) lock_since = loop.time();
            if (loop.time() - lock_since >= hold_s) {
                if (rose) *rose = lock_since;
                return true;
            }
        } else {
            lock_since = -1;
        }
    }
    return false;
}

Settling no_lock(Loop& loop, double limit_s) {
    Settling result;
    int status = loop.status();
    char why[96];
    std::snprintf(why, sizeof why, "no lock within %.0f us (bank %d, status register 0x%02x)", limit_s * 1e6,
                  loop.bank(), status);
    result.why = why;
    return result;
}

// Lock from a cold start, judged from reset
Settling cold_lock(const Params& p, Loop& loop, const std::vector<Edge>& edges, double limit_s) {
    double rose = 0;
    if (!run_to_lock(loop, kHoldCold, limit_s, &rose)) return no_lock(loop, limit_s);
    Settling result = judge(edges, 0.0, p.fref_hz);
    result.code = loop.bank();
    result.lock_s = rose;
    return result;
}

}  // namespace

Settling cold_start(const Params& p, double shift_hz, unsigned seed, double limit_s) {
    need(p.has_start, "helper and start-up times", "a cold start");
    Loop loop(p, seed);
    loop.set_band_shift(shift_hz);
    std::vector<Edge> edges;
    record(loop, edges);
    // Hold lock long enough for a slow loop to settle inside the judged edges
    return cold_lock(p, loop, edges, limit_s);
}

Settling cold_start_moved(const Params& p, double v_settle, unsigned seed, double limit_s) {
    need(p.has_start, "helper and start-up times", "a cold start");
    Loop loop(p, seed);
    std::vector<Edge> edges;
    record(loop, edges);

    // The search ends where the helper is first enabled
    const double clk_period = 2 / p.fref_hz;
    while (!loop.outputs().fll_en && loop.time() < limit_s) loop.run_for(clk_period);
    if (!loop.outputs().fll_en) return no_lock(loop, limit_s);
    loop.set_band_shift(p.f_target() - p.frequency(loop.bank(), v_settle));
    return cold_lock(p, loop, edges, limit_s);
}

Settling relock(const Params& p, unsigned seed, double standby_s) {
    need(p.has_start, "helper and start-up times", "a relock");
    Loop loop(p, seed);
    std::vector<Edge> edges;
    record(loop, edges);
    Settling result;
    if (!run_to_lock(loop, 2e-6, 40e-6)) {
        result.why = "no cold lock before standby";
        return result;
    }
    loop.set_standby(true);
    loop.run_for(standby_s);
    loop.set_standby(false);
    double from = loop.time();
    edges.clear();
    if (!run_to_lock(loop, kHoldRelock, from + 10e-6)) {
        result.why = "no lock within 10 us of leaving standby";
        return result;
    }
    return judge(edges, from, p.fref_hz);
}

namespace {

std::vector<double> step_on_band(const Params& p, const Band& band, double step_ps, int cycles) {
    Loop loop(p, 1);
    CtrlOutputs drive;
    drive.vco_en = drive.div_en = drive.ss_en = true;
    drive.bank = band.code;
    loop.override_logic(drive);
    loop.start_qvco_locked(band.v_lock);

    // settle well past the integral path's time constant
    double period = 1 / p.fref_hz;
    loop.run_for(4000 * period);
    double settled = loop.phase_error_ps();
    loop.run_for(period);
    if (std::fabs(loop.phase_error_ps() - settled) > 0.01)
        throw std::runtime_error("the locked loop has not settled before the step");
    settled = loop.phase_error_ps();

    // the next edge is cycle 0
    loop.shift_phase_ps(step_ps);
    std::vector<double> errors;
    loop.on_reference_edge([&](const Loop& l) { errors.push_back(l.phase_error_ps() - settled); });
    while (int(errors.size()) <= cycles) loop.run_for(period);
    errors.resize(cycles + 1);

    // The loop reads its error within half a VCO period of the sampling
    // instant, so a step that carries the edge past that window is unwrapped
    // here against the step and then cycle by cycle.
    double vco_period_ps = 1e12 / (p.n * p.fref_hz);
    double previous = step_ps;
    for (double& error : errors) {
        error += std::round((previous - error) / vco_period_ps) * vco_period_ps;
        previous = error;
    }
    return errors;
}

}  // namespace

std::vector<double> phase_step(const Params& p, double step_ps, int cycles) {
    return step_on_band(p, nominal_band(p), step_ps, cycles);
}

std::vector<double> phase_step(const Params& p, double step_ps, int cycles, double v_lock, double kvco) {
    if (!(kvco > 0) || !std::isfinite(kvco))
        throw std::runtime_error("step: Kvco must be positive, not " + std::to_string(kvco));
    if (!(v_lock > 0 && v_lock < p.vdd_v))
        throw std::runtime_error("step: the lock voltage " + std::to_string(v_lock) + " V lies outside the supply");

    // Every code gets the same straight line over the whole supply, so the
    // loop's own table and its 1/f^2 interpolation in code play no part.
    Params straight = p;
    auto f = [&](double volts) { return p.f_target() + kvco * (volts - v_lock); };
    if (!(f(0) > 0)) throw std::runtime_error("step: the straight tuning reaches 0 Hz inside the supply");
    straight.vctrl_grid_v = {0.0, p.vdd_v};
    straight.f_code = {{0, {f(0), f(p.vdd_v)}}, {63, {f(0), f(p.vdd_v)}}};

    Band band;
    band.v_lock = v_lock;
    band.kvco = kvco;
    return step_on_band(straight, band, step_ps, cycles);
}

}  // namespace boxqlock
