#include "response.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

#include "ceff.hpp"
#include "error.hpp"

namespace numpisheet {

namespace {

bool finite(double value) { return std::isfinite(value); }

// exp(s t) - exp(s (t - tr)) for s < 0, without cancellation when s tr is small
double held_difference(double s, double t, double tr)
{
    if (-s * tr < 1)
        return -std::exp(s * t) * std::expm1(-s * tr);
    return std::exp(s * t) - std::exp(s * (t - tr));
}

}  // namespace

double Response::step(double t) const
{
    double v = 1;
    for (int k = 0; k < poles; ++k)
        if (finite(s[k]))
            v += a[k] * std::exp(s[k] * t);
    return v;
}

double Response::step_slope(double t) const
{
    double slope = 0;
    for (int k = 0; k < poles; ++k)
        if (finite(s[k]))
            slope += a[k] * s[k] * std::exp(s[k] * t);
    return slope;
}

double Response::ramp(double t) const
{
    double v = t;
    for (int k = 0; k < poles; ++k)
        if (finite(s[k]))
            v += a[k] / s[k] * std::expm1(s[k] * t);
    return v;
}

double Response::value(double t, double tr) const
{
    if (tr == 0)
        return t < 0 ? 0 : step(t);
    if (t <= tr)
        return ramp(t) / tr;
    double v = tr;
    for (int k = 0; k < poles; ++k)
        if (finite(s[k]))
            v += a[k] / s[k] * held_difference(s[k], t, tr);
    return v / tr;
}

double Response::slope(double t, double tr) const
{
    if (tr == 0)
        return step_slope(t);
    if (t <= tr)
        return step(t) / tr;
    return (step(t) - step(t - tr)) / tr;
}

double Response::tau() const
{
    double longest = 0;
    for (int k = 0; k < poles; ++k)
        if (finite(s[k]))
            longest = std::max(longest, -1 / s[k]);
    return longest;
}

Response lumped_response(double c, double rs)
{
    Response response;
    double tau = rs * c;
    if (tau > 0) {
        response.poles = 1;
        response.s[0] = -1 / tau;
        response.a[0] = -1;
    }
    return response;
}

// H(s) = (1 + s R C2) / (1 + b1 s + b2 s^2)
Response pi_response(const Pi& pi, double rs)
{
    double b1 = rs * (pi.c1 + pi.c2) + pi.r * pi.c2;
    double b2 = rs * pi.r * pi.c1 * pi.c2;
    double rc2 = pi.r * pi.c2;

    Response response;
    response.poles = 2;
    double s1 = -2 / (b1 + std::sqrt(std::max(0.0, b1 * b1 - 4 * b2)));
    double s2 = b2 > 0 ? 1 / (b2 * s1) : -std::numeric_limits<double>::infinity();
    if (!(s2 < s1))
        fail("pi model with a double pole: c1 = ", pi.c1, ", r = ", pi.r, ", c2 = ", pi.c2, ", rs = ", rs);
    response.s[0] = s1;
    response.s[1] = s2;

    // Residues of H(s)/s, written with s1 s2 b2 = 1 so that b2 = 0 has a limit.
    if (finite(s2)) {
        response.a[0] = s2 * (1 + s1 * rc2) / (s1 - s2);
        response.a[1] = s1 * (1 + s2 * rc2) / (s2 - s1);
    } else {
        response.a[0] = -(1 + s1 * rc2);
        response.a[1] = s1 * rc2;
    }
    return response;
}

namespace {

// Where Newton's method starts: the ramp delayed by the Elmore delay while the ramp lasts,
// else the slow pole's own tail after it. The fast pole is left out, so this is only a start,
// and NaN where neither form applies.
double first_guess(const Response& response, double tr, double vth)
{
    const double none = std::numeric_limits<double>::quiet_NaN();
    if (response.poles < 1 || !finite(response.s[0]) || !(response.s[0] < 0))
        return none;
    double elmore = 0;
    for (int k = 0; k < response.poles; ++k)
        if (finite(response.s[k]))
            elmore += response.a[k] / response.s[k];
    if (tr > 0 && vth * tr + elmore <= tr)
        return vth * tr + elmore;

    double s = response.s[0];
    double amplitude = tr > 0 ? response.a[0] * -std::expm1(-s * tr) / (s * tr) : response.a[0];
    double t = std::log((1 - vth) / -amplitude) / s;
    return t > tr ? t : none;
}

}  // namespace

double crossing_time(const Response& response, double tr, double vth, int max_steps)
{
    double high = tr + std::max(response.tau(), tr);
    if (high <= 0)
        fail("trip time of a source with no ramp and no load");
    return rising_crossing([&](double t) { return response.value(t, tr); },
                           [&](double t) { return response.slope(t, tr); }, high, vth, max_steps,
                           first_guess(response, tr, vth));
}

}  // namespace numpisheet
