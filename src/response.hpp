#pragma once

#include "pimodel.hpp"

namespace numpisheet {

// Step response of a linear net to a unit source, v(t) = 1 + sum a_k exp(s_k t), with at most
// two real poles. No pole is an ideal source (v = 1 at once), a pole at minus infinity a
// jump at t = 0.
struct Response {
    int poles = 0;
    double s[2] = {0, 0};
    double a[2] = {0, 0};

    double step(double t) const;
    double step_slope(double t) const;
    double ramp(double t) const;                    // response to the unit ramp t u(t)
    double value(double t, double tr) const;        // ramp from 0 to 1 over tr, then held
    double slope(double t, double tr) const;
    double tau() const;                             // slowest time constant
};

// One capacitor behind rs.
Response lumped_response(double c, double rs);

// Driver pin of the pi behind rs: H(s) = (1 + s R C2) / (1 + b1 s + b2 s^2).
Response pi_response(const Pi& pi, double rs);

// First time after the start of the ramp at which the response reaches the fraction vth.
double crossing_time(const Response& response, double tr, double vth, int max_steps);

}  // namespace numpisheet
