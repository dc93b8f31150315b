#pragma once

#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "error.hpp"
#include "pimodel.hpp"
#include "table.hpp"

namespace numpisheet {

enum class Estimator { thesis_step, thesis_ramp, unblended, empirical, iterated, current_source, lumped };

const std::vector<Estimator>& all_estimators();
const char* estimator_name(Estimator estimator);
Estimator parse_estimator(const std::string& text);

// First time after 0 at which a rising waveform reaches vth: Newton's method kept inside a
// bisection bracket, which starts at [0, first_high] and doubles at most 200 times. Newton
// starts from start where that lies inside the bracket, else from its middle. A waveform
// already at vth at 0 gives 0; more than max_steps steps is an error.
template <class Value, class Slope>
double rising_crossing(const Value& value, const Slope& slope, double first_high, double vth, int max_steps,
                       double start = std::numeric_limits<double>::quiet_NaN())
{
    double low = 0;
    if (value(low) >= vth)
        return 0;

    double high = first_high;
    int growth = 0;
    while (value(high) < vth) {
        if (++growth > 200)
            fail("no ", vth, " crossing found up to ", high, " s");
        high *= 2;
    }

    double t = start > low && start < high ? start : 0.5 * (low + high);
    for (int step = 0; step < max_steps; ++step) {
        double error = value(t) - vth;
        if (error == 0)
            return t;
        if (error < 0)
            low = t;
        else
            high = t;
        if (high - low <= 1e-14 * high)
            return 0.5 * (low + high);

        // a flat or wrong-signed slope falls back to bisection
        double rate = slope(t);
        double next = low - 1;
        if (rate > 0) {
            double change = error / rate;
            if (std::abs(change) <= 1e-14 * t)
                return t - change;
            next = t - change;
        }
        if (!(next > low && next < high))
            next = 0.5 * (low + high);
        t = next;
    }
    fail("trip time did not converge in ", max_steps, " steps (bracket ", low, " to ", high, " s)");
}

// Time at which the output of a Thevenin source (ramp 0 to 1 over tr, tr = 0 for a step,
// through rs) into the pi crosses the fraction vth, measured from the start of the ramp.
double pi_trip_time(const Pi& pi, double rs, double tr, double vth = 0.5);
double lumped_trip_time(double c, double rs, double tr, double vth = 0.5);

// k2 of the single-capacitor ramp equation: TH = k2 Rs C, given TH and TR.
double ramp_k2(double th, double tr);

// Kahng-Muddu term as read from the thesis: factor 5, fitted numerator.
double km_blend(double c_total, double c_x, double dld, double dnl, double numerator);

// Empirical closed form of the thesis, section 5.
double empirical_ceff(const Pi& pi, double rs, double tr);

// Source ramp TR and Rs for which one capacitor c has the table's 20-80 slew at (slew, c) and
// the same load slope of that slew. A relative slope (c / slew) d slew / dc above 1 - 1e-6
// gives the step, TR = 0.
struct TheveninSource {
    double rs = 0;   // ohm
    double tr = 0;   // s, 0-100% ramp time
};

TheveninSource thevenin_source(const ArcTables& arc, double slew, double c);

// Longest ramp, in units of tau, that ends before one capacitor's output reaches 20%: every
// ramp up to it gives the step's 20-80 time and 50-to-90 tail (0.4642).
double flat_ramp_end();

struct CeffResult {
    Estimator estimator = Estimator::lumped;
    double ceff = 0;       // F, reported as computed, never clamped
    double rs = 0;         // ohm, at Ctotal (thesis forms) or at the final Ceff (iterated); 0 for current_source
    double tr = 0;         // s, 0-100% ramp of the source behind rs; 0 for the step form and current_source
    double th = 0;         // s, 50% trip time on the pi; from the input's 50% for current_source
    int rounds = 0;        // iterated and current_source only
};

struct CeffSettings {
    double km_numerator = 1.0;
    int max_newton_steps = 50;
    int max_rounds = 20;
    double round_tolerance = 1e-3;
};

// Load at which the arc's delay table gives the time t at this slew. The lookup is linear in
// load between grid loads, so the inverse is exact. A row that does not rise with load, or a
// time outside the row, is an error naming the arc.
double delay_load(const ArcTables& arc, double slew, double t);

// slew is the physical 20-80 input time; TR = slew / 0.6. current_source needs the arc's
// current-source driver (the level tables), and takes the pin's 50% time on the pi when it is
// given (finite), as a run of the net model that was made anyway gives it.
CeffResult estimate_ceff(Estimator estimator, const Pi& pi, const ArcTables& arc, double slew,
                         const CeffSettings& settings, double pin_middle = std::numeric_limits<double>::quiet_NaN());

// current_source from the pin's 50% time on the pi, s from the input's 50%: the lumped load on which
// the driver crosses 50% then.
CeffResult current_source_ceff(const ArcTables& arc, double slew, double c_total, double pin_middle,
                               const CeffSettings& settings);

}  // namespace numpisheet
