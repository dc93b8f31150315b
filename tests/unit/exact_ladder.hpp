#pragma once

#include <cmath>
#include <functional>
#include <vector>

#include <Eigen/Dense>

#include "tree.hpp"

namespace numpisheet::testing {

// Exact response of a tree behind a linear driver rs, every wire a ladder of pi-sections,
// from the eigenmodes of the RC network. A second simulation for the net model and for the
// reference deck's linear runs.
class ExactLadder {
public:
    ExactLadder(const Tree& tree, double rs, int sections_per_wire)
    {
        // circuit nodes: the tree's own first, then the ladders' inner ones
        int count = tree.node_count;
        std::vector<double> cap(count, 0.0);
        struct Branch {
            int a, b;
            double g;
        };
        std::vector<Branch> branches;
        for (const Wire& wire : tree.wires) {
            int from = wire.from;
            for (int k = 0; k < sections_per_wire; ++k) {
                int to = k + 1 == sections_per_wire ? wire.to : count++;
                cap.resize(count, 0.0);
                double c = wire.c / sections_per_wire;
                cap[from] += c / 2;
                cap[to] += c / 2;
                branches.push_back({from, to, sections_per_wire / wire.r});
                from = to;
            }
        }
        for (const Sink& sink : tree.sinks)
            cap[sink.node] += sink.c;

        Eigen::MatrixXd g = Eigen::MatrixXd::Zero(count, count);
        g(0, 0) += 1 / rs;
        for (const Branch& branch : branches) {
            g(branch.a, branch.a) += branch.g;
            g(branch.b, branch.b) += branch.g;
            g(branch.a, branch.b) -= branch.g;
            g(branch.b, branch.a) -= branch.g;
        }

        // x = C^1/2 v turns C v' = -G v + b into x' = -A x + C^-1/2 b with A symmetric
        Eigen::VectorXd root = Eigen::Map<Eigen::VectorXd>(cap.data(), count).cwiseSqrt();
        Eigen::MatrixXd a = root.cwiseInverse().asDiagonal() * g * root.cwiseInverse().asDiagonal();
        Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd> modes(a);
        rates_ = modes.eigenvalues();
        Eigen::VectorXd start = modes.eigenvectors().transpose() * root;   // steady state x = C^1/2 1
        weights_ = root.cwiseInverse().asDiagonal() * modes.eigenvectors() * start.asDiagonal();
    }

    // node's response to a ramp from 0 to 1 over tr (tr = 0 for a step), from the ramp's start
    double value(int node, double t, double tr) const
    {
        auto integral = [&](double time) {
            if (time <= 0)
                return 0.0;
            double v = time;
            for (int i = 0; i < rates_.size(); ++i)
                v -= weights_(node, i) * -std::expm1(-rates_(i) * time) / rates_(i);
            return v;
        };
        if (tr == 0) {
            double v = 1;
            for (int i = 0; i < rates_.size(); ++i)
                v -= weights_(node, i) * std::exp(-rates_(i) * t);
            return v;
        }
        return (integral(t) - integral(t - tr)) / tr;
    }

    // first crossing of vth, by bisection after a scan in steps of dt
    double crossing(int node, double vth, double tr, double dt) const
    {
        double low = 0;
        while (value(node, low + dt, tr) < vth)
            low += dt;
        double high = low + dt;
        for (int step = 0; step < 100; ++step) {
            double middle = 0.5 * (low + high);
            (value(node, middle, tr) < vth ? low : high) = middle;
        }
        return 0.5 * (low + high);
    }

private:
    Eigen::VectorXd rates_;
    Eigen::MatrixXd weights_;
};

}  // namespace numpisheet::testing
