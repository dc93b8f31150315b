#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>

#include "support.hpp"
#include "ceff.hpp"
#include "characterise.hpp"
#include "kit.hpp"
#include "drive.hpp"
#include "driver.hpp"
#include "error.hpp"
#include "spice.hpp"

using namespace numpisheet;

namespace {

Pi make_pi(double c1, double r, double c2)
{
    Pi pi;
    pi.lumped = false;
    pi.c1 = c1;
    pi.r = r;
    pi.c2 = c2;
    pi.c_total = c1 + c2;
    pi.y = {c1 + c2, -r * c2 * c2, r * r * c2 * c2 * c2};
    return pi;
}

Pi lumped(double c)
{
    Pi pi;
    pi.c1 = c;
    pi.c_total = c;
    pi.y.y1 = c;
    return pi;
}

std::string temporary_folder(const std::string& stem)
{
    std::string pattern = (std::filesystem::temp_directory_path() / (stem + "_XXXXXX")).string();
    if (!mkdtemp(pattern.data()))
        throw std::runtime_error("cannot make a folder from " + pattern);
    return pattern;
}

// An ideal driver on a dense grid, so that interpolation stays small.
ArcTables linear_driver_tables(double rs, double intrinsic)
{
    ArcKey key;
    key.cell = "linear_driver";
    key.related_pin = "A";
    key.pin = "X";
    return numpisheet::testing::ideal_driver_tables(key, rs, intrinsic, 40, 80, 1000.0);
}

}  // namespace

TEST(Ceff, TripTimeAgainstNgspice)
{
    // Three linear circuits: a ramp that ends before the 50% crossing, one that ends
    // after it, and a step (1 fs edge). No kit models.
    struct Case {
        const char* name;
        double rs, c1, r, c2, tr;
    };
    const Case cases[] = {
        {"fast", 2000, 40e-15, 900, 160e-15, 100e-12},
        {"slow", 1500, 60e-15, 2500, 120e-15, 1.2e-9},
        {"step", 1200, 30e-15, 1800, 200e-15, 0},
    };

    std::string folder = temporary_folder("numpisheet_pi_trip");
    prepare_run_folder(folder);
    std::string deck = "* pi trip time against the closed form\n";
    for (const Case& item : cases) {
        std::string n = item.name;
        double edge = item.tr > 0 ? item.tr : 1e-15;
        deck += "v" + n + " in_" + n + " 0 pwl(0 0 " + spice_number(edge) + " 1)\n";
        deck += "rs_" + n + " in_" + n + " near_" + n + " " + spice_number(item.rs) + "\n";
        deck += "c1_" + n + " near_" + n + " 0 " + spice_number(item.c1) + "\n";
        deck += "rpi_" + n + " near_" + n + " far_" + n + " " + spice_number(item.r) + "\n";
        deck += "c2_" + n + " far_" + n + " 0 " + spice_number(item.c2) + "\n";
    }
    deck += ".options reltol=1e-6 abstol=1e-15 vntol=1e-9\n";
    deck += ".tran 0.05p 3n 0 0.05p\n";
    for (const Case& item : cases)
        deck += std::string(".measure tran th_") + item.name + " when v(near_" + item.name + ")=0.5 rise=1\n";
    deck += ".end\n";
    write_file(folder + "/pi_trip.sp", deck);
    SpiceResult result = run_ngspice(folder, "pi_trip.sp");

    for (const Case& item : cases) {
        double closed = pi_trip_time(make_pi(item.c1, item.r, item.c2), item.rs, item.tr);
        double simulated = result.value(std::string("th_") + item.name);
        std::printf("%s: closed form %.6g ps, ngspice %.6g ps (%+.4f%%)\n", item.name, closed * 1e12,
                    simulated * 1e12, 100 * (closed - simulated) / simulated);
        EXPECT_NEAR(closed, simulated, 0.005 * simulated) << item.name;
    }
    std::filesystem::remove_all(folder);
}

TEST(Ceff, TripTimeConvergesOverDecades)
{
    // every combination over four to six decades: the crossing must hold the threshold
    int cases = 0;
    for (double rs : {10.0, 1e3, 1e5})
        for (double c1 : {0.0, 1e-16, 1e-14, 1e-12})
            for (double r : {1.0, 1e2, 1e4, 1e6})
                for (double c2 : {1e-16, 1e-14, 1e-12})
                    for (double tr : {0.0, 1e-13, 1e-11, 1e-9, 1e-7})
                        for (double vth : {0.1, 0.5, 0.9}) {
                            Pi pi = make_pi(c1, r, c2);
                            double th = 0;
                            ASSERT_NO_THROW(th = pi_trip_time(pi, rs, tr, vth))
                                << rs << " " << c1 << " " << r << " " << c2 << " " << tr << " " << vth;
                            // a step into C1 = 0 jumps to R / (Rs + R) at once
                            bool jumps = c1 == 0 && tr == 0 && r / (rs + r) >= vth;
                            if (jumps)
                                EXPECT_EQ(th, 0);
                            else
                                EXPECT_TRUE(std::isfinite(th) && th > 0)
                                    << th << ": " << rs << " " << c1 << " " << r << " " << c2 << " " << tr
                                    << " " << vth;
                            ++cases;
                        }
    EXPECT_EQ(cases, 3 * 4 * 4 * 3 * 5 * 3);
}

TEST(Ceff, TripTimeAgainstTimeStepping)
{
    // Classical Runge-Kutta on the two capacitor voltages, with a step well under the
    // fastest time constant, and the crossing placed by linear interpolation.
    struct Case {
        double rs, c1, r, c2, tr, vth;
    };
    const Case cases[] = {
        {1000, 50e-15, 800, 150e-15, 0, 0.5},      {1000, 50e-15, 800, 150e-15, 300e-12, 0.5},
        {200, 10e-15, 5000, 300e-15, 2e-9, 0.5},   {5000, 200e-15, 100, 20e-15, 50e-12, 0.2},
        {3000, 5e-15, 20000, 100e-15, 1e-9, 0.9},  {100, 300e-15, 3000, 300e-15, 150e-12, 0.5},
        {10, 100e-15, 10000, 1e-16, 0, 0.5},       {800, 80e-15, 2000, 80e-15, 400e-12, 0.8},
    };
    for (const Case& item : cases) {
        double tau_fast = std::min({item.rs * item.c1, item.r * item.c2, item.r * item.c1});
        double dt = tau_fast / 200;
        auto source = [&](double t) { return item.tr == 0 ? 1.0 : std::min(1.0, t / item.tr); };
        auto slope = [&](double t, double v1, double v2, double& d1, double& d2) {
            double through = (v1 - v2) / item.r;
            d1 = ((source(t) - v1) / item.rs - through) / item.c1;
            d2 = through / item.c2;
        };
        double t = 0, v1 = 0, v2 = 0, crossing = -1;
        for (long step = 0; step < 20000000 && crossing < 0; ++step) {
            double a1, a2, b1, b2, c1, c2, e1, e2;
            slope(t, v1, v2, a1, a2);
            slope(t + dt / 2, v1 + dt / 2 * a1, v2 + dt / 2 * a2, b1, b2);
            slope(t + dt / 2, v1 + dt / 2 * b1, v2 + dt / 2 * b2, c1, c2);
            slope(t + dt, v1 + dt * c1, v2 + dt * c2, e1, e2);
            double next = v1 + dt / 6 * (a1 + 2 * b1 + 2 * c1 + e1);
            v2 += dt / 6 * (a2 + 2 * b2 + 2 * c2 + e2);
            if (next >= item.vth)
                crossing = t + dt * (item.vth - v1) / (next - v1);
            v1 = next;
            t += dt;
        }
        Pi pi = make_pi(item.c1, item.r, item.c2);
        double closed = pi_trip_time(pi, item.rs, item.tr, item.vth);
        EXPECT_NEAR(closed, crossing, 1e-5 * crossing) << item.rs << " " << item.c1 << " " << item.r
                                                             << " " << item.c2 << " " << item.tr;
    }
}

TEST(Ceff, CrossingByBisectionStopsAtTheBracketWidth)
{
    // v = t with a slope that reads flat, then wrong-signed: every step bisects [0, 1], and the
    // bracket around 1/3 first shrinks below 1e-14 of its top on the 49th step
    const double vth = 1.0 / 3;
    auto ramp = [](double t) { return t; };
    for (double wrong : {0.0, -1.0}) {
        auto slope = [wrong](double) { return wrong; };
        double t = rising_crossing(ramp, slope, 1.0, vth, 49);
        EXPECT_NEAR(t, vth, 1e-14 * vth) << wrong;
        EXPECT_ERROR_HAS(rising_crossing(ramp, slope, 1.0, vth, 48), "did not converge in 48 steps");
    }

    // the true slope: Newton lands on the first step
    int calls = 0;
    auto counted = [&](double t) {
        ++calls;
        return t;
    };
    EXPECT_DOUBLE_EQ(rising_crossing(counted, [](double) { return 1.0; }, 1.0, vth, 2), vth);
    EXPECT_LE(calls, 4);
}

TEST(Ceff, CrossingBracketGrowsByDoublingOnly200Times)
{
    // v = t / scale crosses 0.5 at 2^200 s, the 200th doubling of 1 s, and just past it
    auto crossing = [](double scale) {
        return rising_crossing([scale](double t) { return t / scale; }, [scale](double) { return 1 / scale; }, 1.0,
                               0.5, 50);
    };
    const double last = std::ldexp(1.0, 200);
    EXPECT_NEAR(crossing(2 * last), last, 1e-12 * last);
    EXPECT_ERROR_HAS(crossing(4 * last), "no 0.5 crossing");

    // at the threshold from the start
    EXPECT_EQ(rising_crossing([](double) { return 0.5; }, [](double) { return 0.0; }, 1.0, 0.5, 50), 0);
}

TEST(Ceff, TripTimeRegimesOfTheRampCase)
{
    Pi pi = make_pi(40e-15, 900, 160e-15);
    double th = pi_trip_time(pi, 2000, 100e-12);
    EXPECT_GT(th, 100e-12);
    double slow = pi_trip_time(pi, 2000, 5e-9);
    EXPECT_LT(slow, 5e-9);
    // a slow ramp lags by about the Elmore delay at the driver, Rs (C1 + C2)
    EXPECT_NEAR(slow - 2.5e-9, 2000 * 200e-15, 0.05 * 2000 * 200e-15);
}

TEST(Ceff, LumpedTripTimeHandCalculation)
{
    // 1 kohm into 100 fF, tau = 100 ps.
    //   step: t50 = tau ln 2 = 69.3147 ps
    //   ramp of 1 ns, past its end: v = 1 - (tau/TR) exp(-t/tau) (exp(TR/tau) - 1), so
    //   t = tau ln(tau (exp(10) - 1) / (0.5 TR)) = 100 ps ln(0.2 * 22025.4658) = 839.3147 ps;
    //   that lies before 1 ns, so the crossing is in the ramp: t - tau (1 - exp(-t/tau)) = 0.5 TR
    //   with t = 600 ps: 600 - 100 (1 - exp(-6)) = 500.2479 ps, so t = 600 - 0.2479 ps nearly
    const double tau = 100e-12;
    EXPECT_NEAR(lumped_trip_time(100e-15, 1e3, 0), tau * std::log(2.0), 1e-9 * tau);
    double in_ramp = lumped_trip_time(100e-15, 1e3, 1e-9);
    EXPECT_NEAR(in_ramp - tau * (1 - std::exp(-in_ramp / tau)), 0.5e-9, 1e-20);
    EXPECT_NEAR(in_ramp, 599.752e-12, 0.001e-12);

    //   ramp of 50 ps, past its end: t = 100 ps ln(100 (exp(0.5) - 1) / 25) = 100 ln 2.59488 ps
    EXPECT_NEAR(lumped_trip_time(100e-15, 1e3, 50e-12), 100e-12 * std::log(4 * std::expm1(0.5)), 1e-20);

    // no load: the source itself
    EXPECT_DOUBLE_EQ(lumped_trip_time(0, 1e3, 1e-9), 0.5e-9);
}

TEST(Ceff, PiTripTimeLimits)
{
    // a shorted pi is one capacitor, an open one is C1 alone
    EXPECT_NEAR(pi_trip_time(make_pi(50e-15, 1e-3, 150e-15), 2000, 300e-12),
                lumped_trip_time(200e-15, 2000, 300e-12), 1e-6 * 300e-12);
    EXPECT_NEAR(pi_trip_time(make_pi(50e-15, 1e12, 150e-15), 2000, 300e-12),
                lumped_trip_time(50e-15, 2000, 300e-12), 1e-4 * 300e-12);
    EXPECT_DOUBLE_EQ(pi_trip_time(lumped(80e-15), 2000, 300e-12), lumped_trip_time(80e-15, 2000, 300e-12));

    // C1 = 0 leaves one finite pole
    double th = pi_trip_time(make_pi(0, 500, 100e-15), 1000, 0);
    EXPECT_NEAR(1 - 1000.0 / 1500.0 * std::exp(-th / (1500 * 100e-15)), 0.5, 1e-12);
}

TEST(Ceff, K2BothSidesOfTheRampEnd)
{
    // round trip: the capacitor TH / (k2 Rs) gives TH back on the same ramp
    const double rs = 1500;
    for (double ratio : {0.55, 0.8, 1.0 - 1e-6, 1.0, 1.0 + 1e-6, 1.5, 4.0, 50.0}) {
        double tr = 400e-12;
        double th = ratio * tr;
        double k2 = ramp_k2(th, tr);
        double c = th / (k2 * rs);
        EXPECT_NEAR(lumped_trip_time(c, rs, tr), th, 1e-9 * th) << "TH/TR = " << ratio;
    }

    // continuity at TH = TR, where k2 = 2 (1 - exp(-k2)) = 1.59362426
    double below = ramp_k2(1e-9 * (1 - 1e-6), 1e-9);
    double at = ramp_k2(1e-9, 1e-9);
    double above = ramp_k2(1e-9 * (1 + 1e-6), 1e-9);
    EXPECT_NEAR(at, 1.5936242600400401, 1e-12);
    EXPECT_NEAR(below, at, 1e-5);
    EXPECT_NEAR(above, at, 1e-5);
    EXPECT_GT(below, above);

    EXPECT_DOUBLE_EQ(ramp_k2(1e-9, 0), std::log(2.0));
    EXPECT_NEAR(ramp_k2(1e-9, 1e-15), std::log(2.0), 1e-6);
    EXPECT_GT(ramp_k2(0.6e-9, 1e-9), ramp_k2(0.9e-9, 1e-9));
}

TEST(Ceff, BlendLimits)
{
    // Cx = Ctotal: no shielding, whatever the delays
    EXPECT_DOUBLE_EQ(km_blend(300e-15, 300e-15, 800e-12, 90e-12, 1.0), 300e-15);
    EXPECT_DOUBLE_EQ(km_blend(300e-15, 300e-15, 90e-12, 800e-12, 2.7), 300e-15);

    // DLD/DNL large: Ctotal - 5 (Ctotal - Cx)
    EXPECT_NEAR(km_blend(300e-15, 280e-15, 1e3, 1e-9, 1.0), 300e-15 - 5 * 20e-15, 1e-25);
    EXPECT_NEAR(km_blend(300e-15, 280e-15, 1e3, 1e-9, 3.0), 200e-15, 1e-25);

    // a point in between, unequal delays in both orders:
    //   (300 - 250) = 50 fF; 300 - 250 + 50 * 2 / (1 + 4) = 70 fF; 1 + 1/4 gives 50 + 80 = 130 fF
    EXPECT_NEAR(km_blend(300e-15, 250e-15, 400e-12, 100e-12, 2.0), 70e-15, 1e-25);
    EXPECT_NEAR(km_blend(300e-15, 250e-15, 100e-12, 400e-12, 2.0), 130e-15, 1e-25);

    // never clamped: strong shielding drives it below zero
    EXPECT_LT(km_blend(100e-15, 60e-15, 900e-12, 100e-12, 1.0), 0);
}

TEST(Ceff, EmpiricalLimits)
{
    Pi pi = make_pi(120e-15, 400, 80e-15);
    EXPECT_NEAR(empirical_ceff(pi, 800, 1e3), 200e-15, 1e-6 * 200e-15);
    EXPECT_NEAR(empirical_ceff(make_pi(120e-15, 1e12, 80e-15), 800, 1e-9), 120e-15, 1e-6 * 120e-15);
    EXPECT_DOUBLE_EQ(empirical_ceff(pi, 800, 0), 120e-15);
    EXPECT_DOUBLE_EQ(empirical_ceff(lumped(90e-15), 800, 1e-9), 90e-15);

    // 8.5 * 400^2 * 80 fF / (800 * 1 ns) = 0.136, so 120 + 80 / 1.136 = 190.4225 fF
    EXPECT_NEAR(empirical_ceff(pi, 800, 1e-9), 190.4225e-15, 1e-4 * 1e-15);
}

// A pi with nothing beyond its resistor is still a pi: C1 + 0 / (1 + 0) = C1.
TEST(Ceff, EmpiricalOfAPiWithoutC2IsC1)
{
    EXPECT_DOUBLE_EQ(empirical_ceff(make_pi(120e-15, 400, 0), 800, 1e-9), 120e-15);
    EXPECT_THROW(empirical_ceff(make_pi(120e-15, 400, -1e-18), 800, 1e-9), Error);
}

TEST(Ceff, BadInputFails)
{
    Pi pi = make_pi(50e-15, 900, 150e-15);
    double nan = std::nan("");
    EXPECT_THROW(pi_trip_time(pi, -1, 1e-10), Error);
    EXPECT_THROW(pi_trip_time(pi, nan, 1e-10), Error);
    EXPECT_THROW(pi_trip_time(pi, 1000, -1e-10), Error);
    EXPECT_THROW(pi_trip_time(pi, 1000, 1e-10, 1.0), Error);
    EXPECT_THROW(pi_trip_time(make_pi(nan, 900, 150e-15), 1000, 1e-10), Error);
    EXPECT_THROW(pi_trip_time(make_pi(-5e-15, 900, 150e-15), 1000, 1e-10), Error);
    EXPECT_THROW(lumped_trip_time(-1e-15, 1000, 1e-10), Error);
    EXPECT_THROW(lumped_trip_time(1e-15, -1000, 1e-10), Error);
    EXPECT_THROW(ramp_k2(0, 1e-9), Error);
    EXPECT_THROW(ramp_k2(0.5e-9, 1e-9), Error);
    EXPECT_THROW(ramp_k2(nan, 1e-9), Error);
    EXPECT_THROW(ramp_k2(1e-9, -1e-9), Error);
    EXPECT_THROW(km_blend(300e-15, 250e-15, 400e-12, 0, 1.0), Error);
    EXPECT_THROW(km_blend(300e-15, nan, 400e-12, 100e-12, 1.0), Error);
    EXPECT_THROW(empirical_ceff(pi, -800, 1e-9), Error);
    EXPECT_THROW(empirical_ceff(pi, 800, nan), Error);
    EXPECT_THROW(parse_estimator("thesis"), Error);
    EXPECT_THROW(parse_estimator(""), Error);
}

TEST(Ceff, EstimatorNames)
{
    ASSERT_EQ(all_estimators().size(), 7u);
    for (Estimator estimator : all_estimators())
        EXPECT_EQ(parse_estimator(estimator_name(estimator)), estimator);
    EXPECT_STREQ(estimator_name(Estimator::thesis_ramp), "thesis_ramp");
}

TEST(Ceff, EstimatorsFollowTheirDefinitions)
{
    ArcTables arc = linear_driver_tables(1800, 30e-12);
    Pi pi = make_pi(60e-15, 1500, 140e-15);
    const double slew = 240e-12;
    const double tr = slew / 0.6;
    CeffSettings settings;
    settings.km_numerator = 1.7;

    double rs = drive_resistance(arc, slew, 200e-15);
    double dld = arc.delay.lookup(slew, 200e-15, "dld");
    double dnl = arc.delay.lookup(slew, 0, "dnl");

    CeffResult step = estimate_ceff(Estimator::thesis_step, pi, arc, slew, settings);
    double th_step = pi_trip_time(pi, rs, 0);
    EXPECT_DOUBLE_EQ(step.rs, rs);
    EXPECT_DOUBLE_EQ(step.th, th_step);
    EXPECT_DOUBLE_EQ(step.ceff, km_blend(200e-15, th_step / (rs * std::log(2.0)), dld, dnl, 1.7));

    double th_ramp = pi_trip_time(pi, rs, tr);
    double c_ramp = th_ramp / (ramp_k2(th_ramp, tr) * rs);
    EXPECT_DOUBLE_EQ(estimate_ceff(Estimator::thesis_ramp, pi, arc, slew, settings).ceff,
                     km_blend(200e-15, c_ramp, dld, dnl, 1.7));
    EXPECT_DOUBLE_EQ(estimate_ceff(Estimator::unblended, pi, arc, slew, settings).ceff, c_ramp);
    EXPECT_DOUBLE_EQ(estimate_ceff(Estimator::empirical, pi, arc, slew, settings).ceff,
                     empirical_ceff(pi, rs, tr));
    EXPECT_DOUBLE_EQ(estimate_ceff(Estimator::lumped, pi, arc, slew, settings).ceff, 200e-15);


    // each source as it was solved with
    EXPECT_EQ(step.tr, 0);
    for (Estimator estimator : {Estimator::thesis_ramp, Estimator::unblended, Estimator::empirical}) {
        CeffResult result = estimate_ceff(estimator, pi, arc, slew, settings);
        EXPECT_DOUBLE_EQ(result.rs, rs);
        EXPECT_DOUBLE_EQ(result.tr, tr);
    }
    CeffResult iterated = estimate_ceff(Estimator::iterated, pi, arc, slew, settings);
    TheveninSource source = thevenin_source(arc, slew, iterated.ceff);
    EXPECT_NEAR(iterated.rs, source.rs, 2e-3 * source.rs);
    EXPECT_NEAR(iterated.tr, source.tr, 2e-3 * source.tr);

    // the lumped load on which the net model's driver crosses 50% when it does on the pi
    CeffResult matched = estimate_ceff(Estimator::current_source, pi, arc, slew, settings);
    double target = pin_middle_time(*arc.driver, slew, pi);
    EXPECT_DOUBLE_EQ(matched.th, target);
    EXPECT_LT(pin_middle_time(*arc.driver, slew, lumped(matched.ceff * (1 - 2e-3))), target);
    EXPECT_GT(pin_middle_time(*arc.driver, slew, lumped(matched.ceff * (1 + 2e-3))), target);
}

namespace {

// On tables of an ideal Thevenin driver the exact Ceff is the capacitor with the
// pi's own trip time under that driver.
struct IdealDriverCase {
    double exact = 0;
    CeffResult iterated;
};

IdealDriverCase ideal_driver_case(double slew)
{
    const double rs0 = 1800;
    ArcTables arc = linear_driver_tables(rs0, 30e-12);
    Pi pi = make_pi(60e-15, 1500, 140e-15);
    double tr = slew / 0.6;
    double th = pi_trip_time(pi, rs0, tr);
    IdealDriverCase result;
    result.exact = th / (ramp_k2(th, tr) * rs0);
    result.iterated = estimate_ceff(Estimator::iterated, pi, arc, slew, CeffSettings{});
    std::printf("slew %.0f ps: exact %.3f fF, iterated %.3f fF (%+.2f%%, %d rounds, Rs %.1f ohm)\n",
                slew * 1e12, result.exact * 1e15, result.iterated.ceff * 1e15,
                100 * (result.iterated.ceff - result.exact) / result.exact, result.iterated.rounds,
                result.iterated.rs);
    return result;
}

}  // namespace

TEST(Ceff, IteratedRecoversAnIdealDriverFastInput)
{
    for (double slew : {40e-12, 240e-12}) {
        IdealDriverCase item = ideal_driver_case(slew);
        EXPECT_GE(item.iterated.rounds, 2);
        EXPECT_NEAR(item.iterated.ceff, item.exact, 0.01 * item.exact) << "slew " << slew;
        EXPECT_NEAR(item.iterated.rs, 1800, 0.01 * 1800) << "slew " << slew;
    }
}

TEST(Ceff, IteratedRecoversAnIdealDriverSlowInput)
{
    // the 50% crossing falls inside the input ramp
    IdealDriverCase item = ideal_driver_case(1.2e-9);
    EXPECT_NEAR(item.iterated.ceff, item.exact, 0.01 * item.exact);
    EXPECT_NEAR(item.iterated.rs, 1800, 0.01 * 1800);
}

TEST(Ceff, IteratedSettlesOnItsOwnSource)
{
    // one more round from the result moves it by no more than the round tolerance allows
    ArcTables arc = linear_driver_tables(1800, 30e-12);
    for (double slew : {40e-12, 240e-12, 1.2e-9}) {
        Pi pi = make_pi(60e-15, 1500, 140e-15);
        CeffResult result = estimate_ceff(Estimator::iterated, pi, arc, slew, CeffSettings{});
        TheveninSource source = thevenin_source(arc, slew, result.ceff);
        double th = pi_trip_time(pi, source.rs, source.tr);
        double next = th / (ramp_k2(th, source.tr) * source.rs);
        EXPECT_NEAR(next, result.ceff, 2e-3 * result.ceff) << "slew " << slew;
        EXPECT_NEAR(source.rs, result.rs, 2e-3 * result.rs) << "slew " << slew;
    }
}

namespace {

// Transition table on slews 100 and 300 ps and loads 50 and 200 fF, rows given in ps.
ArcTables toy_transition(std::vector<double> fast, std::vector<double> slow)
{
    ArcTables arc;
    arc.key.cell = "toy_driver";
    arc.key.related_pin = "A";
    arc.key.pin = "X";
    arc.transition.slew = {100e-12, 300e-12};
    arc.transition.load = {50e-15, 200e-15};
    for (double value : fast)
        arc.transition.value.push_back(value * 1e-12);
    for (double value : slow)
        arc.transition.value.push_back(value * 1e-12);
    return arc;
}

double relative_model_slope(double c, const TheveninSource& source)
{
    auto slew = [&](double load) {
        return lumped_trip_time(load, source.rs, source.tr, 0.8) - lumped_trip_time(load, source.rs, source.tr, 0.2);
    };
    return c * (slew(c * (1 + 1e-5)) - slew(c * (1 - 1e-5))) / (2e-5 * c) / slew(c);
}

}  // namespace

namespace {

// Rs within 0.5% at every point, TR within 1% wherever the ramp outlasts the 20% crossing
// (TR / Rs C between 0.5 and 10)
struct SourceError {
    double rs = 0;
    double tr = 0;
    bool ramp_checked = false;
};

SourceError ideal_source_error(double slew, double c)
{
    ArcTables arc = linear_driver_tables(1800, 30e-12);
    TheveninSource source = thevenin_source(arc, slew, c);
    double tr = slew / 0.6;
    double x = tr / (1800 * c);
    SourceError error;
    error.rs = (source.rs - 1800) / 1800;
    error.ramp_checked = x > 0.5 && x < 10;
    error.tr = (source.tr - tr) / tr;
    std::printf("slew %.0f ps, load %.0f fF, TR / Rs C %.2f: Rs %+.3f%%, TR %+.3f%%\n", slew * 1e12,
                c * 1e15, x, 100 * error.rs, 100 * error.tr);
    return error;
}

}  // namespace

TEST(Ceff, TheveninSourceOfAnIdealDriver)
{
    const std::pair<double, double> points[] = {{40e-12, 37e-15},   {40e-12, 150e-15},  {40e-12, 0.99e-12},
                                                {250e-12, 37e-15},  {250e-12, 150e-15}, {250e-12, 0.99e-12},
                                                {1.2e-9, 150e-15}};
    for (auto [slew, c] : points) {
        SourceError error = ideal_source_error(slew, c);
        EXPECT_LT(std::abs(error.rs), 0.005) << slew << " " << c;
        if (error.ramp_checked) {
            EXPECT_LT(std::abs(error.tr), 0.01) << slew << " " << c;
        }
    }
}

TEST(Ceff, TheveninSourceOfAnIdealDriverSlowInputCorners)
{
    // At 37 fF the ramp is 30 tau long, so the slew hardly moves with the load. At 990 fF the
    // slope comes from the last load interval, which is centred 3% below the point.
    std::string misses;
    auto add = [&](const char* pattern, double error, double c) {
        char line[160];
        std::snprintf(line, sizeof line, pattern, 100 * error, c * 1e15);
        misses += (misses.empty() ? "" : "; ") + std::string(line);
    };
    for (double c : {37e-15, 0.99e-12}) {
        SourceError error = ideal_source_error(1.2e-9, c);
        if (!(std::abs(error.rs) < 0.005))
            add("Rs %+.2f%% at %.0f fF (bound 0.5%%)", error.rs, c);
        if (error.ramp_checked && !(std::abs(error.tr) < 0.01))
            add("TR %+.2f%% at %.0f fF (bound 1%%)", error.tr, c);
    }
    MET_OR_LISTED(misses);
}

TEST(Ceff, TheveninSourceHandCalculation)
{
    // At 200 ps the rows blend to 70 ps at 50 fF and 530 ps at 200 fF, so at 100 fF the slew
    // is 70 + 460 * 50 / 150 = 223.333 ps and the slope 460 ps / 150 fF. The relative slope
    // 100 * 460 / 150 / 223.333 = 1.373 is above 1, which no single RC under a ramp gives.
    ArcTables arc = toy_transition({60, 420}, {80, 640});
    EXPECT_THROW(thevenin_source(arc, 200e-12, 100e-15), Error);

    // 4 ps/fF through the origin: relative slope exactly 1, the flat part. The source is the
    // longest ramp of the flat part, x = 0.4642 ((1 - exp(-x)) / x = 0.8), whose slew is the
    // step's tau ln 4, so Rs = 400 ps / (100 fF ln 4) = 2885.390 ohm and TR = 0.4642 tau.
    arc = toy_transition({200, 800}, {230, 900});
    TheveninSource flat = thevenin_source(arc, 100e-12, 100e-15);
    EXPECT_NEAR(flat.rs, 2885.390, 0.001);
    EXPECT_NEAR(flat.tr / (flat.rs * 100e-15), 0.4642, 1e-4);

    // Relative slope 0.5 at 100 fF: 400 ps of intercept and 4 ps/fF. The source must give
    // both the slew and the relative slope back.
    arc = toy_transition({600, 1200}, {650, 1300});
    TheveninSource ramp = thevenin_source(arc, 100e-12, 100e-15);
    EXPECT_NEAR(lumped_trip_time(100e-15, ramp.rs, ramp.tr, 0.8) - lumped_trip_time(100e-15, ramp.rs, ramp.tr, 0.2),
                800e-12, 1e-6 * 800e-12);
    EXPECT_NEAR(relative_model_slope(100e-15, ramp), 0.5, 1e-4);
}

TEST(Ceff, TheveninSourceEitherSideOfTheFlatPart)
{
    // 4 ps/fF through 50 and 200 fF, so 400 ps at 100 fF, with an intercept of -0.4 or +0.4 ps:
    // relative slopes 400 / 399.6 = 1.001 (refused) and 400 / 400.4 = 0.999 (a ramp just
    // past the flat part)
    ArcTables above = toy_transition({199.6, 799.6}, {230, 900});
    EXPECT_THROW(thevenin_source(above, 100e-12, 100e-15), Error);

    ArcTables below = toy_transition({200.4, 800.4}, {230, 900});
    TheveninSource ramp = thevenin_source(below, 100e-12, 100e-15);
    double x = ramp.tr / (ramp.rs * 100e-15);
    EXPECT_GT(x, 0.4642);
    EXPECT_LT(x, 0.6);
    EXPECT_NEAR(relative_model_slope(100e-15, ramp), 0.999, 1e-4);

    // relative slopes of 1 + 0.5e-6 and 1 - 0.5e-6 take the flat part's end, 1 + 2e-6 is
    // refused and 1 - 2e-6 gives a ramp just past it: intercepts of 400 (1 / slope - 1) ps
    TheveninSource high = thevenin_source(toy_transition({199.9998, 799.9998}, {230, 900}), 100e-12, 100e-15);
    TheveninSource inside = thevenin_source(toy_transition({200.0002, 800.0002}, {230, 900}), 100e-12, 100e-15);
    EXPECT_NEAR(high.tr / (high.rs * 100e-15), 0.4642, 1e-4);
    EXPECT_NEAR(inside.tr / (inside.rs * 100e-15), 0.4642, 1e-4);
    EXPECT_THROW(thevenin_source(toy_transition({199.9992, 799.9992}, {230, 900}), 100e-12, 100e-15), Error);
    TheveninSource past = thevenin_source(toy_transition({200.0008, 800.0008}, {230, 900}), 100e-12, 100e-15);
    EXPECT_GT(past.tr / (past.rs * 100e-15), inside.tr / (inside.rs * 100e-15));
    EXPECT_LT(past.tr, 0.5 * past.rs * 100e-15);
}

TEST(Ceff, TheveninSourceAtTheAxisEnds)
{
    // Near either end of the load axis the slope window is narrowed, and at the end itself it
    // is one-sided. On a row linear in the load every window gives the same source as a wide
    // axis with the same line.
    auto line = [](std::vector<double> loads) {
        ArcTables arc;
        arc.key.cell = "line_driver";
        arc.transition.slew = {100e-12, 300e-12};
        arc.transition.load = loads;
        for (double offset : {20e-12, 35e-12})
            for (double load : loads)
                arc.transition.value.push_back(offset + 2.5e3 * load);
        return arc;
    };
    ArcTables narrow = line({10e-15, 300e-15});
    ArcTables wide = line({1e-15, 1e-12});
    for (double c : {10e-15, 10.2e-15, 295e-15, 300e-15}) {
        TheveninSource cut = thevenin_source(narrow, 170e-12, c);
        TheveninSource full = thevenin_source(wide, 170e-12, c);
        EXPECT_NEAR(cut.rs, full.rs, 1e-9 * full.rs) << c;
        EXPECT_NEAR(cut.tr, full.tr, 1e-9 * full.tr) << c;
        EXPECT_GT(cut.tr, 0) << c;
    }
}

TEST(Ceff, TheveninSourceWindowOnAKinkedRowAtTheAxisEnd)
{
    // Slope 2 ps/fF from 100 to 290 fF, then 1 ps/fF to the axis end at 300 fF, on both slew
    // rows. At 295 fF the window narrows to 290..300 fF, the last interval alone, so the slope
    // is 1 ps/fF. At 300 fF it is one-sided over 285..300 fF and takes the chord
    // (5 fF * 2 + 10 fF * 1) / 15 fF = 1.3333 ps/fF. Slews: 420 ps at 290 fF, 425 at 295,
    // 430 at 300, so the relative slopes are 295 / 425 = 0.69412 and 300 * 1.3333 / 430 = 0.93023.
    ArcTables arc;
    arc.key.cell = "kinked_driver";
    arc.transition.slew = {100e-12, 300e-12};
    arc.transition.load = {100e-15, 290e-15, 300e-15};
    for (int row = 0; row < 2; ++row)
        for (double value : {40e-12, 420e-12, 430e-12})
            arc.transition.value.push_back(value);

    TheveninSource inside = thevenin_source(arc, 200e-12, 295e-15);
    EXPECT_NEAR(relative_model_slope(295e-15, inside), 295.0 / 425.0, 1e-4);
    TheveninSource end = thevenin_source(arc, 200e-12, 300e-15);
    EXPECT_NEAR(relative_model_slope(300e-15, end), 300.0 * (20.0 / 15.0) / 430.0, 1e-4);
}

namespace {

// The source as thevenin_source found it before its ramp came from a table: the relative
// load slope of one capacitor by a central difference of 1e-4, inverted by geometric
// bisection to 1e-12.
double unit_slew(double x) { return lumped_trip_time(1, 1, x, 0.8) - lumped_trip_time(1, 1, x, 0.2); }

double unit_load_slope(double x)
{
    const double step = 1e-4;
    return 1 - (unit_slew(x * (1 + step)) - unit_slew(x * (1 - step))) / (2 * step * unit_slew(x));
}

TheveninSource bisected_source(double output, double target, double c)
{
    double x = flat_ramp_end();
    if (target < 1 - 1e-6) {
        double below = flat_ramp_end();
        double above = 1;
        while (unit_load_slope(above) > target) {
            below = above;
            above *= 2;
        }
        while (above > below * (1 + 1e-12)) {
            double middle = std::sqrt(below * above);
            (unit_load_slope(middle) > target ? below : above) = middle;
        }
        x = std::sqrt(below * above);
    }
    double tau = output / unit_slew(x);
    return {tau / c, x * tau};
}

}  // namespace

TEST(Ceff, TheveninSourceKeepsTheBisectionValues)
{
    // Rs and TR as the bisection gave them, on the ideal driver and on the committed hd buf_8
    // fall tables. The ramp at 1.2 ns and 37 fF (x = 29.7) lies past the table and is bisected.
    struct Point {
        const ArcTables* arc;
        double slew, c, rs, tr;
    };
    ArcTables ideal = linear_driver_tables(1800, 30e-12);
    CellChar buf_8 = read_cell_tables(std::string(NUMPISHEET_ROOT) + "/data/char/ss_n40C_1v44", "sky130_fd_sc_hd__buf_8",
                                      load_kit_header("sky130", "hd", "ss_n40C_1v44"));
    const ArcTables* fall = &buf_8.arc("A", Sense::positive, Edge::fall);
    const Point points[] = {
        {&ideal, 40e-12, 37e-15, 1800.6923609089072, 6.6720250865339455e-11},
        {&ideal, 250e-12, 150e-15, 1800.0954762630258, 4.1727591506842064e-10},
        {&ideal, 250e-12, 37e-15, 1801.4613170857444, 4.1669928925120862e-10},
        {&ideal, 1.2e-9, 150e-15, 1800.4179791447946, 2.0001027621778694e-09},
        {&ideal, 1.2e-9, 37e-15, 1818.2067249358397, 1.9999979729749352e-09},
        {&ideal, 1.2e-9, 0.99e-12, 1794.7051999771709, 2.0328922485340195e-09},
        {fall, 100e-12, 20e-15, 1256.9100719344269, 8.6894252929283531e-11},
        {fall, 100e-12, 300e-15, 611.02851221129242, 1.9054910036711653e-10},
        {fall, 1e-9, 60e-15, 785.23048339521597, 1.1601176714092384e-10},
        {fall, 3e-9, 900e-15, 592.32740002822845, 3.4219366329538132e-10},
    };
    for (const Point& point : points) {
        TheveninSource source = thevenin_source(*point.arc, point.slew, point.c);
        EXPECT_NEAR(source.rs, point.rs, 1e-9 * point.rs) << point.slew << " " << point.c;
        EXPECT_NEAR(source.tr, point.tr, 1e-9 * point.tr) << point.slew << " " << point.c;
    }
}

TEST(Ceff, TheveninSourceMatchesTheBisectionOverTheSlopeRange)
{
    // A row of 400 ps at 100 fF with relative slopes from 1e-4 (x near 40, past the table) up
    // to the flat part, through the kink of the 80% crossing near x = 4.97
    int points = 0;
    for (int i = 0; i <= 600; ++i) {
        double target = i < 500 ? std::pow(10.0, -4 + 4.0 * i / 500) * (1 - 2e-6) : 1 - 1e-3 * (600 - i) / 100;
        double slope = 4 * target;
        ArcTables arc = toy_transition({400 * (1 - target) + 50 * slope, 400 * (1 - target) + 200 * slope},
                                       {500, 900});
        double c = 100e-15;
        double output = arc.transition.lookup(100e-12, c, "toy");
        double gradient = (arc.transition.lookup(100e-12, 105e-15, "toy") - arc.transition.lookup(100e-12, 95e-15, "toy")) /
                          (105e-15 - 95e-15);
        TheveninSource expected = bisected_source(output, c * gradient / output, c);
        TheveninSource source = thevenin_source(arc, 100e-12, c);
        EXPECT_NEAR(source.rs, expected.rs, 1e-9 * expected.rs) << target;
        EXPECT_NEAR(source.tr, expected.tr, 1e-9 * expected.tr) << target;
        ++points;
    }
    EXPECT_EQ(points, 601);
}

TEST(Ceff, TheveninSourceBadTablesFail)
{
    auto message = [](const ArcTables& arc, double c) {
        try {
            thevenin_source(arc, 200e-12, c);
        } catch (const Error& error) {
            return std::string(error.what());
        }
        return std::string("accepted");
    };
    auto names_the_table = [](const std::string& text) {
        return text.find("toy_driver/A/X") != std::string::npos && text.find("transition") != std::string::npos;
    };

    // flat, falling, not a number, negative
    for (const ArcTables& arc :
         {toy_transition({300, 300}, {320, 320}), toy_transition({300, 290}, {320, 310}),
          toy_transition({300, std::nan("")}, {320, 640}), toy_transition({-300, -100}, {-320, -80})}) {
        std::string text = message(arc, 100e-15);
        EXPECT_TRUE(names_the_table(text)) << text;
    }

    // no load, and a load past the axis
    ArcTables good = toy_transition({60, 420}, {80, 640});
    for (double c : {0.0, -10e-15, 250e-15}) {
        std::string text = message(good, c);
        EXPECT_NE(text.find("toy_driver/A/X"), std::string::npos) << text;
    }
}

TEST(Ceff, IteratedRoundLimitIsAnError)
{
    ArcTables arc = linear_driver_tables(1800, 30e-12);
    CeffSettings settings;
    settings.max_rounds = 1;
    EXPECT_THROW(estimate_ceff(Estimator::iterated, make_pi(60e-15, 1500, 140e-15), arc, 240e-12, settings),
                 Error);
}

namespace {

// Tables of a made-up saturated driver: every load and the output capacitance charge at one
// current from one start, so the level u is crossed at intrinsic + u (C + Co) / current.
ArcTables saturated_driver_tables(double current, double output_cap, double intrinsic)
{
    ArcTables arc;
    arc.key.cell = "saturated_driver";
    arc.key.related_pin = "A";
    arc.key.pin = "X";
    std::vector<double> slews, loads = {0};
    for (int i = 0; i <= 12; ++i)
        slews.push_back(10e-12 * std::pow(200.0, i / 12.0));
    for (int j = 0; j <= 40; ++j)
        loads.push_back(1e-15 * std::pow(1000.0, j / 40.0));
    numpisheet::testing::set_axes(arc, slews, loads);
    for (size_t i = 0; i < slews.size(); ++i)
        for (double c : loads) {
            double span = (c + output_cap) / current;
            arc.delay.value.push_back(intrinsic + 0.5 * span);
            arc.t90.value.push_back(intrinsic + 0.9 * span);
            arc.transition.value.push_back(0.6 * span);
            for (size_t k = 0; k < arc.levels.size(); ++k)
                arc.level_time[k].value.push_back(intrinsic + arc.levels[k] * span);
        }
    arc.driver = current_driver(arc, output_cap);
    return arc;
}

// 50% time of the pin of a pi under a constant current, the pin carrying C1 + Co:
// v = I t / Ct + I R (C2 / Ct)^2 (1 - exp(-t / tp)) with tp = R (C1 + Co) C2 / Ct, by bisection.
double saturated_pin_middle(const Pi& pi, double current, double output_cap)
{
    double near = pi.c1 + output_cap, total = near + pi.c2;
    double tp = pi.r * near * pi.c2 / total;
    auto pin = [&](double t) {
        return current * t / total + current * pi.r * std::pow(pi.c2 / total, 2) * -std::expm1(-t / tp);
    };
    double low = 0, high = 0.5 * total / current;
    for (int step = 0; step < 200; ++step) {
        double middle = 0.5 * (low + high);
        (pin(middle) < 0.5 ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

}  // namespace

// A stub of R ahead of most of the load, as on the review's probe trees, driven at a constant
// current: the net model's driver is exact there, and Ceff is 2 I t50 - Co from the closed form.
// A Thevenin source fitted to the same tables cuts its current as the pin runs ahead of the far
// end by the stub's IR drop, so its Ceff comes out 6% high on both stubs.
TEST(Ceff, CurrentSourceOfASaturatedDriverHandCalculation)
{
    const double current = 1e-4, output_cap = 3e-15;
    ArcTables arc = saturated_driver_tables(current, output_cap, 40e-12);
    struct Case {
        Pi pi;
        double iterated_low;   // iterated Ceff over the exact one, at least
    };
    for (const Case& item : {Case{make_pi(9e-15, 1800, 118e-15), 1.05}, Case{make_pi(1e-15, 2700, 74e-15), 1.05},
                             Case{make_pi(40e-15, 600, 60e-15), 1.0}}) {
        double exact = 2 * current * saturated_pin_middle(item.pi, current, output_cap) - output_cap;
        for (double slew : {20e-12, 700e-12}) {
            CeffResult matched = estimate_ceff(Estimator::current_source, item.pi, arc, slew, CeffSettings{});
            EXPECT_NEAR(matched.ceff, exact, 1e-4 * exact) << item.pi.r << " " << slew;
            EXPECT_EQ(matched.rs, 0);
            EXPECT_EQ(matched.tr, 0);
            EXPECT_GE(matched.rounds, 2);
            double iterated = estimate_ceff(Estimator::iterated, item.pi, arc, slew, CeffSettings{}).ceff;
            EXPECT_GT(iterated, item.iterated_low * exact) << item.pi.r << " " << slew;
        }
    }
}

// The ideal Thevenin driver's own waveforms give back the linear source, so Ceff must be the
// capacitor with the pi's closed-form trip time under it (a second simulation of the pin). The
// pi (10 fF, 2 kohm, 150 fF) is taken at 240 ps only: at 40 ps its pin passes 50% within the
// first steps of the net model (a hundredth of the span), behind a driver with no output
// capacitance, and comes out 7.3% high.
TEST(Ceff, CurrentSourceOnAnIdealDriverAgainstTheClosedForm)
{
    const double rs = 1800;
    ArcTables arc = linear_driver_tables(rs, 30e-12);
    struct Case {
        double slew;
        Pi pi;
    };
    std::vector<Case> cases;
    for (double slew : {40e-12, 240e-12, 1.2e-9})
        for (Pi pi : {make_pi(60e-15, 1500, 140e-15), make_pi(20e-15, 1000, 100e-15)})
            cases.push_back({slew, pi});
    cases.push_back({240e-12, make_pi(10e-15, 2000, 150e-15)});
    for (const Case& item : cases) {
        double tr = item.slew / 0.6;
        double th = pi_trip_time(item.pi, rs, tr);
        double exact = th / (ramp_k2(th, tr) * rs);
        CeffResult matched = estimate_ceff(Estimator::current_source, item.pi, arc, item.slew, CeffSettings{});
        EXPECT_NEAR(matched.ceff, exact, 0.01 * exact) << item.slew << " " << item.pi.r;
    }
}

TEST(Ceff, CurrentSourceSettlesOnItsOwnMatch)
{
    // one more round from the result moves it by less than the round tolerance
    ArcTables arc = linear_driver_tables(1800, 30e-12);
    Pi pi = make_pi(60e-15, 1500, 140e-15);
    for (double slew : {40e-12, 240e-12, 1.2e-9}) {
        CeffResult result = estimate_ceff(Estimator::current_source, pi, arc, slew, CeffSettings{});
        Pi load = lumped(result.ceff);
        double miss = pin_middle_time(*arc.driver, slew, load) - arc.delay.lookup(slew, result.ceff, "delay");
        double next = delay_load(arc, slew, result.th - miss);
        EXPECT_NEAR(next, result.ceff, 1e-3 * result.ceff) << slew;
    }
}

TEST(Ceff, CurrentSourceRoundLimitsJustPastTheirEdges)
{
    // On the saturated driver the miss of a lumped load is the same at every load, so the
    // second round lands where the first did and the match needs two rounds exactly.
    ArcTables arc = saturated_driver_tables(1e-4, 3e-15, 40e-12);
    Pi pi = make_pi(9e-15, 1800, 118e-15);
    CeffSettings settings;
    settings.max_rounds = 2;
    EXPECT_EQ(estimate_ceff(Estimator::current_source, pi, arc, 20e-12, settings).rounds, 2);
    settings.max_rounds = 1;
    EXPECT_ERROR_HAS(estimate_ceff(Estimator::current_source, pi, arc, 20e-12, settings),
                     "saturated_driver/A/X", "current-source Ceff did not settle in 1 rounds");

    // a first move from Ctotal just inside the round tolerance stops there, one just outside does not
    settings.max_rounds = 20;
    settings.round_tolerance = 1;
    CeffResult first = estimate_ceff(Estimator::current_source, pi, arc, 20e-12, settings);
    ASSERT_EQ(first.rounds, 1);
    double move = std::abs(first.ceff - pi.c_total) / pi.c_total;
    settings.round_tolerance = move * (1 + 1e-9);
    EXPECT_EQ(estimate_ceff(Estimator::current_source, pi, arc, 20e-12, settings).rounds, 1);
    settings.round_tolerance = move * (1 - 1e-9);
    EXPECT_EQ(estimate_ceff(Estimator::current_source, pi, arc, 20e-12, settings).rounds, 2);
}

TEST(Ceff, DelayLoadHandCalculation)
{
    // At 200 ps the rows blend to 30, 85 and 250 ps at 0, 50 and 200 fF. 150 ps lies in the
    // second interval: 50 + (150 - 85) / (250 - 85) * 150 = 109.0909 fF.
    ArcTables arc;
    arc.key.cell = "toy_driver";
    arc.key.related_pin = "A";
    arc.key.pin = "X";
    arc.delay.slew = {100e-12, 300e-12};
    arc.delay.load = {0, 50e-15, 200e-15};
    arc.delay.value = {20e-12, 70e-12, 220e-12, 40e-12, 100e-12, 280e-12};
    EXPECT_NEAR(delay_load(arc, 200e-12, 150e-12), 109.0909e-15, 1e-4 * 1e-15);
    EXPECT_NEAR(delay_load(arc, 200e-12, 85e-12), 50e-15, 1e-12 * 50e-15);

    // the row's ends are on the axis, and a time just outside either is not
    EXPECT_NEAR(delay_load(arc, 200e-12, 30e-12), 0, 1e-30);
    EXPECT_NEAR(delay_load(arc, 200e-12, 250e-12), 200e-15, 1e-12 * 200e-15);
    EXPECT_ERROR_HAS(delay_load(arc, 200e-12, 30e-12 * (1 - 1e-9)), "toy_driver/A/X", "lies outside the row");
    EXPECT_ERROR_HAS(delay_load(arc, 200e-12, 250e-12 * (1 + 1e-9)), "toy_driver/A/X", "lies outside the row");

    // bad input
    EXPECT_ERROR_HAS(delay_load(arc, 200e-12, std::nan("")), "toy_driver/A/X", "no load gives");
    EXPECT_ERROR_HAS(delay_load(arc, 400e-12, 150e-12), "toy_driver/A/X", "outside the slew axis");
    ArcTables flat = arc;
    flat.delay.value = {20e-12, 70e-12, 70e-12, 40e-12, 100e-12, 100e-12};
    EXPECT_ERROR_HAS(delay_load(flat, 200e-12, 150e-12), "toy_driver/A/X", "does not rise with load");
    ArcTables empty = arc;
    empty.delay.value.pop_back();
    EXPECT_THROW(delay_load(empty, 200e-12, 150e-12), Error);
}

TEST(Ceff, CurrentSourceBadInputFails)
{
    ArcTables arc = linear_driver_tables(1800, 30e-12);
    Pi pi = make_pi(60e-15, 1500, 140e-15);
    ArcTables bare = arc;
    bare.driver = nullptr;
    EXPECT_ERROR_HAS(estimate_ceff(Estimator::current_source, pi, bare, 240e-12, CeffSettings{}),
                     "linear_driver/A/X", "no current-source driver");
    EXPECT_ERROR_HAS(estimate_ceff(Estimator::current_source, pi, arc, 5e-9, CeffSettings{}), "linear_driver/A/X");
    EXPECT_ERROR_HAS(estimate_ceff(Estimator::current_source, pi, arc, std::nan(""), CeffSettings{}), "input slew");
}

TEST(Ceff, UnshieldedNetsGiveTotal)
{
    ArcTables arc = linear_driver_tables(1800, 30e-12);
    // two sinks on the driver pin, and a 1 mohm wire
    for (const Pi& pi : {lumped(120e-15), make_pi(60e-15, 1e-3, 60e-15)}) {
        for (Estimator estimator : all_estimators()) {
            CeffResult result = estimate_ceff(estimator, pi, arc, 240e-12, CeffSettings{});
            EXPECT_DOUBLE_EQ(result.ceff, 120e-15) << estimator_name(estimator);
            EXPECT_EQ(result.rounds, 0);
        }
    }
}

TEST(Ceff, MilliohmTreeGivesTotal)
{
    Tree tree;
    tree.name = "milliohm";
    tree.node_count = 3;
    tree.wires = {{0, 1, "met1", 1, 1e-3, 20e-15}, {1, 2, "met1", 1, 1e-3, 20e-15}};
    tree.sinks = {{2, "a", 2e-15}, {0, "b", 3e-15}};
    Pi pi = reduce_tree(tree).at(0);
    ArcTables arc = linear_driver_tables(1800, 30e-12);
    for (Estimator estimator : all_estimators()) {
        CeffResult result = estimate_ceff(estimator, pi, arc, 240e-12, CeffSettings{});
        EXPECT_NEAR(result.ceff, 45e-15, 1e-12 * 45e-15) << estimator_name(estimator);
        EXPECT_TRUE(std::isfinite(result.rs));
    }
}

TEST(Ceff, OffTheTableFailsWithTheArc)
{
    ArcTables arc = linear_driver_tables(1800, 30e-12);
    Pi pi = make_pi(600e-15, 1500, 900e-15);
    for (Estimator estimator : {Estimator::thesis_ramp, Estimator::iterated, Estimator::current_source}) {
        try {
            estimate_ceff(estimator, pi, arc, 240e-12, CeffSettings{});
            FAIL() << "load past the axis accepted";
        } catch (const Error& error) {
            EXPECT_NE(std::string(error.what()).find("linear_driver/A/X"), std::string::npos) << error.what();
        }
    }
    EXPECT_THROW(estimate_ceff(Estimator::unblended, make_pi(60e-15, 1500, 140e-15), arc, 5e-9,
                               CeffSettings{}),
                 Error);
}
