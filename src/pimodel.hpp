#pragma once

#include <vector>

#include "tree.hpp"

namespace numpisheet {

// First three moments of a driving-point admittance: Y(s) = y1 s + y2 s^2 + y3 s^3 + ...
struct Moments {
    double y1 = 0;   // F
    double y2 = 0;   // F^2 ohm, negative
    double y3 = 0;   // F^3 ohm^2, positive
};

// C1 at the driver, R, C2 far. A subtree with no resistance stays lumped (c_total only).
struct Pi {
    bool lumped = true;
    double c1 = 0;
    double r = 0;
    double c2 = 0;
    double c_total = 0;
    Moments y;
};

Pi pi_from_moments(const Moments& y);
Pi merge_parallel(const Pi& a, const Pi& b);
Pi wire_in_series(double r, double c, const Pi& load);

// Pi model of the subtree below every node; element 0 is the whole net.
std::vector<Pi> reduce_tree(const Tree& tree);

// Wire into each node (-1 at the driver pin), after the checks that every reduction makes: one
// parent a node, every node reached from the driver pin, finite non-negative R and C.
std::vector<int> parent_wires(const Tree& tree);

// First moment of the transfer from a source behind rs to every node (Elmore delay), s,
// with every wire's capacitance distributed along it.
std::vector<double> elmore_delays(const Tree& tree, double rs);

// Moments of the voltage transfer from the driver pin, held by an ideal source, to a node:
// H(s) = 1 + m1 s + m2 s^2 + ..., every wire distributed.
struct TransferMoments {
    double m1 = 0;   // s, minus the Elmore delay past the pin
    double m2 = 0;   // s^2
    double m3 = 0;   // s^3
};

std::vector<TransferMoments> transfer_moments(const Tree& tree);

// Reference moments: every wire as a ladder of segments, MNA solved with Eigen.
Moments ladder_moments(const Tree& tree, int segments_per_wire);

}  // namespace numpisheet
