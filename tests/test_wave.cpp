// Known-answer tests of the loop measurements.
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

#include "wave.hpp"

namespace {

int passed = 0, failed = 0;

void check(bool ok, const std::string& name) {
    if (ok) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAILED: %s\n", name.c_str());
    }
}

bool near(double a, double b, double tolerance) { return std::fabs(a - b) <= tolerance; }

bool throws(const std::function<void()>& action, const std::string& fragment) {
    try {
        action();
    } catch (const wave::MeasureError& error) {
        return std::string(error.what()).find(fragment) != std::string::npos;
    }
    return false;
}

const double ps = 1e-12, ns = 1e-9;

// Reference edges every 8 ns; output edges every 250 ps, delayed by delay(t).
void synthetic(const std::function<double(double)>& delay, std::vector<double>& reference, std::vector<double>& output) {
    reference.clear();
    output.clear();
    for (int k = 0; k < 40; ++k) reference.push_back(1 * ns + k * 8 * ns);
    for (int k = 0; k < 40 * 32 + 8; ++k) {
        double t = k * 250 * ps;
        output.push_back(t + delay(t));
    }
}

void test_crossings() {
    std::vector<double> time, value;
    for (int k = 0; k <= 10000; ++k) {
        time.push_back(k * ps);
        value.push_back(std::sin(2 * M_PI * 1e9 * (k * ps - 0.1 * ns)));
    }
    auto rising = wave::crossings(time, value, 0.0, wave::Edge::rising);
    auto falling = wave::crossings(time, value, 0.0, wave::Edge::falling);
    check(rising.size() == 10 && near(rising[0], 0.1 * ns, 0.01 * ps) && near(rising[9], 9.1 * ns, 0.01 * ps), "sine rising crossings");
    check(falling.size() == 10 && near(falling[0], 0.6 * ns, 0.01 * ps), "sine falling crossings differ from rising");
    auto high = wave::crossings(time, value, 0.5, wave::Edge::rising);
    check(near(high[1], 1.1 * ns + std::asin(0.5) / (2 * M_PI * 1e9), 0.05 * ps), "crossing at a level off zero");
}

void test_wrap() {
    check(near(wave::wrap(130 * ps, 250 * ps), -120 * ps, 1e-3 * ps), "wrap past half a period");
    check(near(wave::wrap(-130 * ps, 250 * ps), 120 * ps, 1e-3 * ps), "wrap below minus half a period");
    check(near(wave::wrap(60 * ps, 250 * ps), 60 * ps, 1e-3 * ps), "wrap leaves a small value");
    check(throws([] { wave::wrap(1, 0); }, "positive"), "wrap refuses a zero period");
}

void test_lock_figures() {
    std::vector<double> reference, output;

    // A 100 ps step decaying with 20 ns onto a settled delay of 50 ps. The first
    // reference edge at 1 ns is read on the output edge of the 1 ns grid point.
    synthetic([](double t) { return 50 * ps + 100 * ps * std::exp(-t / (20 * ns)); }, reference, output);
    auto figures = wave::lock_figures(wave::track_phase(reference, output), 10);
    double first = 100 * std::exp(-1.0 / 20);
    check(near(figures.start_error * 1e12, first, 0.5), "start error of a decaying step");
    check(figures.start_error_signed > 0, "start error sign, late output");
    check(near(figures.settled * 1e12, 50, 0.5), "settled delay");
    check(figures.hold < 0.01 * ps, "no drift once settled");
    check(figures.count_min == 32 && figures.count_max == 32, "32 output edges a reference cycle");

    // The same step the other way reads negative. The output edge of the 1 ns
    // grid point now comes before the reference edge, so the 1.25 ns one is read.
    synthetic([](double t) { return 50 * ps - 100 * ps * std::exp(-t / (20 * ns)); }, reference, output);
    figures = wave::lock_figures(wave::track_phase(reference, output), 10);
    check(near(figures.start_error_signed * 1e12, -100 * std::exp(-1.25 / 20), 0.5), "start error sign, early output");

    // A drift of 0.5 ps a reference cycle reads 5 ps over ten cycles, rising or falling.
    synthetic([](double t) { return 60 * ps + 0.5 * ps * t / (8 * ns); }, reference, output);
    double up = wave::lock_figures(wave::track_phase(reference, output), 10).hold;
    synthetic([](double t) { return 60 * ps - 0.5 * ps * t / (8 * ns); }, reference, output);
    double down = wave::lock_figures(wave::track_phase(reference, output), 10).hold;
    check(near(up * 1e12, 5, 0.05) && near(down * 1e12, 5, 0.05), "hold reads a drift in both directions");

    // A worst deviation in the middle of the window is found wherever it lies.
    synthetic([](double t) { return 60 * ps + (std::fabs(t - 300 * ns) < 4 * ns ? 3 * ps : 0.0); }, reference, output);
    check(near(wave::lock_figures(wave::track_phase(reference, output), 10).hold * 1e12, 3, 0.05), "hold finds a bump above");
    synthetic([](double t) { return 60 * ps - (std::fabs(t - 300 * ns) < 4 * ns ? 3 * ps : 0.0); }, reference, output);
    check(near(wave::lock_figures(wave::track_phase(reference, output), 10).hold * 1e12, 3, 0.05), "hold finds a dip below");

    // A drift through a whole output period stays continuous.
    synthetic([](double t) { return 200 * ps + 20 * ps * t / (8 * ns); }, reference, output);
    auto track = wave::track_phase(reference, output);
    check(near((track.delay[20] - track.delay[10]) * 1e12, 200, 0.5), "unwrapping through a period");

    // A slipped cycle shows in the count.
    synthetic([](double) { return 10 * ps; }, reference, output);
    output.erase(output.begin() + 20 * 32 + 5);
    check(wave::lock_figures(wave::track_phase(reference, output), 30).count_min == 31, "a missing output edge counts 31");
    synthetic([](double) { return 10 * ps; }, reference, output);
    output.insert(output.begin() + 20 * 32 + 5, output[20 * 32 + 5] + 100 * ps);
    auto extra = wave::lock_figures(wave::track_phase(reference, output), 30);
    check(extra.count_max == 33 && extra.count_min == 32, "an extra output edge counts 33");

    // Output edges on the reference edges, 3 ps early and late by turns, in
    // both orders. Cycles counted from the reference edge itself would read
    // 31 and 33 here without a slip.
    for (double sign : {1.0, -1.0}) {
        synthetic([sign](double t) { return sign * (std::fmod(std::floor((t - 1 * ns) / (8 * ns)), 2.0) ? 3 : -3) * ps; },
                  reference, output);
        auto wander = wave::lock_figures(wave::track_phase(reference, output), 10);
        check(wander.count_min == 32 && wander.count_max == 32,
              sign > 0 ? "an edge wandering on the reference edge counts 32, early first"
                       : "an edge wandering on the reference edge counts 32, late first");
    }
    // A slip still counts in the window half a period away.
    synthetic([](double t) { return t < 200 * ns ? 0.0 : -250 * ps; }, reference, output);
    check(wave::lock_figures(wave::track_phase(reference, output), 30).count_max == 33, "a slip a period early counts 33");
    synthetic([](double t) { return t < 200 * ns ? 0.0 : 250 * ps; }, reference, output);
    check(wave::lock_figures(wave::track_phase(reference, output), 30).count_min == 31, "a slip a period late counts 31");
    check(throws([&] { wave::count_edges(wave::track_phase(reference, output), 400 * ns); }, "ends before"),
          "a count window past the output fails");

    check(throws([&] { wave::lock_figures(wave::track_phase({1 * ns, 9 * ns}, output), 10); }, "reference edges"),
          "too few reference edges fail");

    // Ten cycles need exactly eleven reference edges.
    synthetic([](double) { return 10 * ps; }, reference, output);
    std::vector<double> eleven(reference.begin(), reference.begin() + 11), ten(reference.begin(), reference.begin() + 10);
    auto short_run = wave::lock_figures(wave::track_phase(eleven, output), 10);
    check(short_run.count_min == 32 && short_run.count_max == 32, "eleven reference edges give ten counts");
    check(throws([&] { wave::lock_figures(wave::track_phase(ten, output), 10); }, "11 are needed"),
          "ten reference edges are too few for ten cycles");
}

void test_power() {
    std::vector<double> time{0, 1 * ns, 2 * ns}, volts{1.8, 1.8, 1.8}, amps{-0.01, -0.01, -0.03};
    check(near(wave::supply_power(time, volts, amps, 0, 1 * ns), 0.018, 1e-9), "constant current into the circuit");
    check(near(wave::supply_power(time, volts, amps, 1 * ns, 2 * ns), 0.036, 1e-9), "ramped current, mean of a ramp");
    check(near(wave::supply_power(time, volts, amps, 0, 2 * ns), 0.027, 1e-9), "mean over both segments");
    check(wave::supply_power(time, volts, {0.01, 0.01, 0.01}, 0, 1 * ns) < 0, "current out of the circuit reads negative");
    check(throws([&] { wave::supply_power(time, volts, amps, 0, 3 * ns); }, "outside"), "window past the end fails");
}

void test_tables() {
    auto table = wave::parse_table("time v(ref) v(out)\n0 0 1\n1e-12 0.5 0.7\n", "inline");
    check(table.column("v(out)").size() == 2 && table.column("v(ref)")[1] == 0.5, "a wrdata table is read");
    check(throws([] { wave::parse_table("time v(a)\n0 0\n1e-12 0.5x\n", "inline"); }, "not a number"), "garbled number fails");
    check(throws([] { wave::parse_table("time v(a)\n0 0\n1e-12\n", "inline"); }, "fields"), "short line fails");
    check(throws([] { wave::parse_table("time v(a)\n", "inline"); }, "no data"), "empty table fails");
    check(throws([] { wave::parse_table("0 1\n1 2\n", "inline"); }, "column names"), "headerless table fails");
    check(throws([] { wave::parse_table("time a\n2 0\n1 0\n", "inline"); }, "backwards"), "time running backwards fails");
    check(throws([] { wave::read_table("tests/cases/no_such_file.table"); }, "can't open"), "missing file fails");
    check(throws([] { wave::read_table("tests/cases/garbled.table").column("v(out)"); }, "not a number"), "garbled case file fails");
    check(throws([&] { table.column("v(missing)"); }, "no column"), "missing column fails");
    auto good = wave::read_table("tests/cases/two_edges.table");
    auto edges = wave::crossings(good.columns[0], good.column("v(ref)"), 0.9, wave::Edge::rising);
    check(edges.size() == 2 && near(edges[0], 0.5 * ns, 1e-3 * ps) && near(edges[1], 8.5 * ns, 1e-3 * ps), "case file edges");
}

void test_steps() {
    auto model = wave::parse_steps("note: start 80 ps late\nstep 0 80\nstep 1 60.5\n\nstep 2 40\n", "inline");
    check(model.size() == 3 && near(model[1], 60.5 * ps, 1e-6 * ps), "step lines read in picoseconds");

    // A decaying step against itself, then against a copy 8 ps off in one cycle.
    std::vector<double> run;
    for (int k = 0; k < 60; ++k) run.push_back(80 * ps * std::exp(-k / 12.0));
    check(near(wave::step_disagreement(run, run, 250 * ps), 0, 1e-12), "equal trajectories agree");
    auto above = run, below = run;
    above[30] += 8 * ps;
    below[45] -= 8 * ps;
    check(near(wave::step_disagreement(above, run, 250 * ps) * 100, 10, 1e-6), "model above the run by a tenth of the step");
    check(near(wave::step_disagreement(below, run, 250 * ps) * 100, 10, 1e-6), "model below the run by a tenth of the step");
    check(near(wave::step_disagreement(run, above, 250 * ps) * 100, 10, 1e-6), "run above the model, swapped");

    // A model with twice the loop gain settles twice as fast and reads far off.
    std::vector<double> fast;
    for (int k = 0; k < 60; ++k) fast.push_back(80 * ps * std::exp(-k / 6.0));
    double gap = 0;
    for (int k = 0; k < 60; ++k) gap = std::max(gap, std::fabs(fast[k] - run[k]));
    check(near(wave::step_disagreement(fast, run, 250 * ps), gap / (80 * ps), 1e-9) && gap > 15 * ps, "a factor of 2 in gain shows");

    // A model of the opposite sign is twice the step off at the start. At 80 ps the
    // gap passes half a period, and the cycles after it still read far off.
    std::vector<double> flipped;
    for (double error : run) flipped.push_back(-error);
    check(wave::step_disagreement(flipped, run, 250 * ps) > 1.5, "a swapped sign of 80 ps reads over 150 %");
    std::vector<double> small, small_flipped;
    for (int k = 0; k < 60; ++k) small.push_back(50 * ps * std::exp(-k / 12.0));
    for (double error : small) small_flipped.push_back(-error);
    check(near(wave::step_disagreement(small_flipped, small, 250 * ps) * 100, 200, 1e-6), "a swapped sign of 50 ps reads 200 %");

    // A model that prints its start one period down agrees with the run.
    auto wrapped = run;
    wrapped[0] -= 250 * ps;
    check(near(wave::step_disagreement(wrapped, run, 250 * ps), 0, 1e-9), "a start one period off is the same phase");
    wrapped[0] += 25 * ps;
    check(near(wave::step_disagreement(wrapped, run, 250 * ps) * 100, 31.25, 1e-6), "and its own error still counts");

    // The share is of the run's own step, whichever the model starts from.
    auto larger = run;
    larger[0] = 100 * ps;
    check(near(wave::step_disagreement(larger, run, 250 * ps) * 100, 25, 1e-6), "share of the run's step");
    check(near(wave::step_disagreement(run, larger, 250 * ps) * 100, 20, 1e-6), "share of the run's step, swapped");

    check(throws([&] { wave::step_disagreement(std::vector<double>(run.begin(), run.begin() + 30), run, 250 * ps); }, "cycles"),
          "a model shorter than the run fails");
    check(throws([] { wave::step_disagreement({0, 0, 0}, {0.2 * ps, 1 * ps, 0}, 250 * ps); }, "no phase step"), "a run with no step fails");
    check(throws([] { wave::parse_steps("step 0 80\nstep 1 6O\n", "inline"); }, "not a line"), "garbled error fails");
    check(throws([] { wave::parse_steps("step 0 80\nstep 2 60\n", "inline"); }, "comes next"), "skipped cycle fails");
    check(throws([] { wave::parse_steps("step 0 80\nloop_bw_mhz = 4\n", "inline"); }, "not a line"), "other output fails");
    check(throws([] { wave::parse_steps("step 0 80\n", "inline"); }, "fewer than two"), "one cycle fails");
    check(throws([] { wave::parse_steps("step 0 nan\nstep 1 2\n", "inline"); }, "not a line"), "a nan fails");
    check(throws([] { wave::read_steps("tests/cases/no_such_file.steps"); }, "can't open"), "missing file fails");
    check(throws([] { wave::read_steps("tests/cases/garbled.steps"); }, "not a line"), "garbled case file fails");
}

void test_loop_share() {
    std::vector<double> reference, output;
    // 40 ps late against a 150 ps target, with the QVCO free-running 9.2 ps a
    // cycle fast and the loop taking 2 ps a cycle more: 20 ps of own correction.
    auto ramp = [](double drift) {
        return [drift](double t) { return 190 * ps + drift * (t - 1 * ns) / (8 * ns); };
    };
    synthetic(ramp(-11.2 * ps), reference, output);
    auto track = wave::track_phase(reference, output);
    double fast = 32 / (8 * ns - 9.2 * ps);
    // The model takes the same 40 ps to 0 in ten cycles.
    std::vector<double> model;
    for (int k = 0; k <= 10; ++k) model.push_back((40 - 4 * k) * ps);

    auto share = wave::loop_share(track, 150 * ps, fast, 32, 10, model);
    check(near(share.error_first * 1e12, 40, 0.01), "share: first error");
    check(near(share.drift * 1e12, -9.2, 0.01), "share: drift of a fast QVCO");
    check(near(share.drift_only * 1e12, -52, 0.1), "share: last error from the drift alone");
    check(near(share.loop * 1e12, -20, 0.1), "share: the loop's own correction");
    check(near(share.model * 1e12, -40, 1e-6), "share: the model's correction");
    check(near(share.share, 0.5, 0.005), "share: half of the model");

    // Twice the loop's correction reads twice the share.
    synthetic(ramp(-13.2 * ps), reference, output);
    check(near(wave::loop_share(wave::track_phase(reference, output), 150 * ps, fast, 32, 10, model).share, 1.0, 0.005),
          "share: twice the correction reads 1");

    // A loop that pushes the error on reads a negative share.
    synthetic(ramp(-7.2 * ps), reference, output);
    check(near(wave::loop_share(wave::track_phase(reference, output), 150 * ps, fast, 32, 10, model).share, -0.5, 0.005),
          "share: a loop working with the error reads -0.5");

    // The drift taken with its sign swapped (a slow QVCO) leaves no such share.
    double slow = 32 / (8 * ns + 9.2 * ps);
    check(near(wave::loop_share(track, 150 * ps, slow, 32, 10, model).share, 5.1, 0.01), "share: a swapped drift reads 5.1");

    // The same case early, in both directions: 40 ps early, QVCO 9.2 ps a cycle slow.
    synthetic([](double t) { return 110 * ps + 11.2 * ps * (t - 1 * ns) / (8 * ns); }, reference, output);
    std::vector<double> early;
    for (double error : model) early.push_back(-error);
    auto mirrored = wave::loop_share(wave::track_phase(reference, output), 150 * ps, slow, 32, 10, early);
    check(near(mirrored.error_first * 1e12, -40, 0.01) && near(mirrored.share, 0.5, 0.005), "share: early start, slow QVCO");

    check(throws([&] { wave::loop_share(track, 150 * ps, fast, 32, 10, early); }, "starts at"),
          "share: a model started from the opposite error fails");
    std::vector<double> flat(11, 40 * ps);
    check(throws([&] { wave::loop_share(track, 150 * ps, fast, 32, 10, flat); }, "no share"), "share: a model that holds still fails");
    std::vector<double> away;
    for (int k = 0; k <= 10; ++k) away.push_back((40 + 4 * k) * ps);
    check(throws([&] { wave::loop_share(track, 150 * ps, fast, 32, 10, away); }, "no share"), "share: a model that runs away fails");
    check(throws([&] { wave::loop_share(track, 150 * ps, fast, 32, 10, std::vector<double>(model.begin(), model.begin() + 10)); },
                 "cycles of the step"),
          "share: a model shorter than the run fails");
    check(throws([&] { wave::loop_share(track, 150 * ps, 125e6, 32, 10, model); }, "far from"), "share: a reference frequency for the QVCO fails");
    check(throws([&] { wave::loop_share(track, 150 * ps, fast, 32, 60, model); }, "reference edges"), "share: too few reference edges fail");
}

}  // namespace

int main() {
    test_crossings();
    test_wrap();
    test_lock_figures();
    test_power();
    test_tables();
    test_steps();
    test_loop_share();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
