#include "pimodel.hpp"

#include <cmath>
#include <numeric>

#include <Eigen/Sparse>

#include "error.hpp"

namespace numpisheet {

namespace {

bool finite(double value) { return std::isfinite(value); }

Pi lumped_pi(double c)
{
    Pi pi;
    pi.lumped = true;
    pi.c1 = c;
    pi.c_total = c;
    pi.y.y1 = c;
    return pi;
}

// wiring of a tree, checked once
struct Topology {
    std::vector<int> parent_wire;              // wire into each node, -1 at the root
    std::vector<std::vector<int>> child_wires;
    std::vector<double> sink_c;                // summed pin capacitance at each node
    std::vector<int> order;                    // root first, every parent before its children
};

Topology topology(const Tree& tree)
{
    int count = tree.node_count;
    if (count < 1)
        fail("tree '", tree.name, "': node count ", count, " is not positive");

    Topology topo;
    topo.parent_wire.assign(count, -1);
    topo.child_wires.resize(count);
    topo.sink_c.assign(count, 0.0);

    for (size_t index = 0; index < tree.wires.size(); ++index) {
        const Wire& wire = tree.wires[index];
        if (wire.from < 0 || wire.from >= count || wire.to < 0 || wire.to >= count)
            fail("tree '", tree.name, "': wire ", index, " joins node ", wire.from, " to ", wire.to,
                 " outside 0..", count - 1);
        if (wire.to == 0)
            fail("tree '", tree.name, "': wire ", index, " drives the driver pin (node 0)");
        if (topo.parent_wire[wire.to] >= 0)
            fail("tree '", tree.name, "': node ", wire.to, " has two wires from its parent side");
        if (!finite(wire.r) || !finite(wire.c) || wire.r < 0 || wire.c < 0)
            fail("tree '", tree.name, "': wire ", index, " has r = ", wire.r, ", c = ", wire.c);
        topo.parent_wire[wire.to] = static_cast<int>(index);
        topo.child_wires[wire.from].push_back(static_cast<int>(index));
    }

    for (const Sink& sink : tree.sinks) {
        if (sink.node < 0 || sink.node >= count)
            fail("tree '", tree.name, "': sink ", sink.pin, " on node ", sink.node, " outside 0..", count - 1);
        if (!finite(sink.c) || sink.c < 0)
            fail("tree '", tree.name, "': sink ", sink.pin, " has c = ", sink.c);
        topo.sink_c[sink.node] += sink.c;
    }

    topo.order.push_back(0);
    for (size_t at = 0; at < topo.order.size(); ++at)
        for (int wire : topo.child_wires[topo.order[at]])
            topo.order.push_back(tree.wires[wire].to);
    if (static_cast<int>(topo.order.size()) != count)
        fail("tree '", tree.name, "': ", count - static_cast<int>(topo.order.size()),
             " nodes are not reached from the driver pin");
    return topo;
}

}  // namespace

Pi pi_from_moments(const Moments& y)
{
    if (!finite(y.y1) || !finite(y.y2) || !finite(y.y3))
        fail("pi model from moments that are not finite: y1 = ", y.y1, ", y2 = ", y.y2, ", y3 = ", y.y3);
    if (y.y1 < 0 || y.y2 > 0 || y.y3 < 0)
        fail("pi model from moments of the wrong sign: y1 = ", y.y1, ", y2 = ", y.y2, ", y3 = ", y.y3);

    if (y.y2 == 0 && y.y3 == 0)
        return lumped_pi(y.y1);
    if (y.y2 == 0 || y.y3 == 0)
        fail("pi model from moments with only one of y2, y3 zero: y2 = ", y.y2, ", y3 = ", y.y3);

    Pi pi;
    pi.lumped = false;
    pi.y = y;
    pi.c_total = y.y1;
    pi.c2 = y.y2 * y.y2 / y.y3;
    pi.r = -(y.y3 * y.y3) / (y.y2 * y.y2 * y.y2);
    pi.c1 = y.y1 - pi.c2;
    if (!finite(pi.c2) || !finite(pi.r))
        fail("pi model from moments out of range: y1 = ", y.y1, ", y2 = ", y.y2, ", y3 = ", y.y3);
    return pi;
}

Pi merge_parallel(const Pi& a, const Pi& b)
{
    if (a.lumped && b.lumped)
        return lumped_pi(a.c_total + b.c_total);
    Moments sum{a.y.y1 + b.y.y1, a.y.y2 + b.y.y2, a.y.y3 + b.y.y3};
    return pi_from_moments(sum);
}

Pi wire_in_series(double r, double c, const Pi& load)
{
    if (!finite(r) || !finite(c) || r < 0 || c < 0)
        fail("wire with r = ", r, ", c = ", c);

    const Moments& a = load.y;
    if (r == 0) {
        if (load.lumped)
            return lumped_pi(c + load.c_total);
        return pi_from_moments({c + a.y1, a.y2, a.y3});
    }

    // The line's ABCD matrix with x = s r c is cosh(sqrt x), r sinh(sqrt x)/sqrt x,
    // s c sinh(sqrt x)/sqrt x, cosh(sqrt x), so its input admittance loaded by Y is
    // (s c S + K Y) / (K + r S Y) with K = 1 + x/2 + x^2/24 and S = 1 + x/6 + x^2/120.
    // Numerator n1 s + n2 s^2 + n3 s^3 over 1 + d1 s + d2 s^2, divided as series.
    double rc = r * c;
    double n1 = c + a.y1;
    double n2 = c * rc / 6 + a.y2 + a.y1 * rc / 2;
    double n3 = c * rc * rc / 120 + a.y3 + a.y2 * rc / 2 + a.y1 * rc * rc / 24;
    double d1 = rc / 2 + r * a.y1;
    double d2 = rc * rc / 24 + r * a.y2 + r * a.y1 * rc / 6;

    Moments y;
    y.y1 = n1;
    y.y2 = n2 - n1 * d1;
    y.y3 = n3 - n2 * d1 - n1 * d2 + n1 * d1 * d1;
    return pi_from_moments(y);
}

std::vector<Pi> reduce_tree(const Tree& tree)
{
    Topology topo = topology(tree);
    std::vector<Pi> pis(tree.node_count);

    // leaves to root
    for (auto node = topo.order.rbegin(); node != topo.order.rend(); ++node) {
        Pi pi = lumped_pi(topo.sink_c[*node]);
        for (int index : topo.child_wires[*node]) {
            const Wire& wire = tree.wires[index];
            pi = merge_parallel(pi, wire_in_series(wire.r, wire.c, pis[wire.to]));
        }
        pis[*node] = pi;
    }
    return pis;
}

std::vector<int> parent_wires(const Tree& tree)
{
    return topology(tree).parent_wire;
}

std::vector<double> elmore_delays(const Tree& tree, double rs)
{
    if (!finite(rs) || rs < 0)
        fail("tree '", tree.name, "': Elmore delays behind ", rs, " ohm");
    Topology topo = topology(tree);

    // capacitance at and below each node
    std::vector<double> below = topo.sink_c;
    for (auto node = topo.order.rbegin(); node != topo.order.rend(); ++node)
        for (int index : topo.child_wires[*node])
            below[*node] += tree.wires[index].c + below[tree.wires[index].to];

    std::vector<double> delays(tree.node_count, 0.0);
    delays[0] = rs * below[0];
    for (int node : topo.order) {
        if (node == 0)
            continue;
        const Wire& wire = tree.wires[topo.parent_wire[node]];
        delays[node] = delays[wire.from] + wire.r * (0.5 * wire.c + below[node]);
    }
    return delays;
}

std::vector<TransferMoments> transfer_moments(const Tree& tree)
{
    Topology topo = topology(tree);

    // capacitance at and below each node
    std::vector<double> below = topo.sink_c;
    for (auto node = topo.order.rbegin(); node != topo.order.rend(); ++node)
        for (int index : topo.child_wires[*node])
            below[*node] += tree.wires[index].c + below[tree.wires[index].to];

    std::vector<TransferMoments> moments(tree.node_count);
    for (int node : topo.order) {
        if (node == 0)
            continue;
        const Wire& wire = tree.wires[topo.parent_wire[node]];
        moments[node].m1 = moments[wire.from].m1 - wire.r * (0.5 * wire.c + below[node]);
    }

    // first-moment charge at and below each node, each wire's own by its integral
    std::vector<double> charge(tree.node_count);
    for (int node = 0; node < tree.node_count; ++node)
        charge[node] = topo.sink_c[node] * moments[node].m1;
    for (auto node = topo.order.rbegin(); node != topo.order.rend(); ++node)
        for (int index : topo.child_wires[*node]) {
            const Wire& wire = tree.wires[index];
            double along = wire.c * (moments[*node].m1 - wire.r * (wire.c / 3 + 0.5 * below[wire.to]));
            charge[*node] += along + charge[wire.to];
        }

    for (int node : topo.order) {
        if (node == 0)
            continue;
        const Wire& wire = tree.wires[topo.parent_wire[node]];
        double start = moments[wire.from].m1;
        double through = wire.c * (0.5 * start - wire.r * (5.0 / 24 * wire.c + below[node] / 3)) + charge[node];
        moments[node].m2 = moments[wire.from].m2 - wire.r * through;
    }

    // Second-moment charge at and below each node. Along a wire m2(x) = m2a - R F(x), and the
    // integrals of F and of x F over the wire close the recursion for m3.
    auto integrals = [&](const Wire& wire, int to) {
        double start = moments[wire.from].m1, r = wire.r, c = wire.c, down = below[to];
        double plain = c * start / 3 - r * c * c * 2.0 / 15 - r * c * down * 5.0 / 24 + 0.5 * charge[to];
        double weighted = c * start * 5.0 / 24 - r * c * c * 61.0 / 720 - r * c * down * 2.0 / 15 + charge[to] / 3;
        return std::make_pair(plain, weighted);
    };
    std::vector<double> second(tree.node_count);
    for (int node = 0; node < tree.node_count; ++node)
        second[node] = topo.sink_c[node] * moments[node].m2;
    for (auto node = topo.order.rbegin(); node != topo.order.rend(); ++node)
        for (int index : topo.child_wires[*node]) {
            const Wire& wire = tree.wires[index];
            double along = wire.c * (moments[*node].m2 - wire.r * integrals(wire, wire.to).first);
            second[*node] += along + second[wire.to];
        }
    for (int node : topo.order) {
        if (node == 0)
            continue;
        const Wire& wire = tree.wires[topo.parent_wire[node]];
        double start = moments[wire.from].m2;
        double through = wire.c * (0.5 * start - wire.r * integrals(wire, node).second) + second[node];
        moments[node].m3 = moments[wire.from].m3 - wire.r * through;
    }
    return moments;
}

Moments ladder_moments(const Tree& tree, int segments_per_wire)
{
    if (segments_per_wire < 1)
        fail("ladder with ", segments_per_wire, " segments a wire");
    Topology topo = topology(tree);

    // a wire with r = 0 joins its two nodes into one
    std::vector<int> circuit_node(tree.node_count, -1);
    circuit_node[0] = 0;
    int nodes = 1;
    for (int node : topo.order) {
        if (node == 0)
            continue;
        const Wire& wire = tree.wires[topo.parent_wire[node]];
        circuit_node[node] = wire.r == 0 ? circuit_node[wire.from] : nodes++;
    }
    std::vector<double> cap(nodes, 0.0);
    for (int node = 0; node < tree.node_count; ++node)
        cap[circuit_node[node]] += topo.sink_c[node];

    struct Branch {
        int a, b;
        double g;
    };
    std::vector<Branch> branches;
    for (const Wire& wire : tree.wires) {
        int from = circuit_node[wire.from];
        int to = circuit_node[wire.to];
        if (wire.r == 0) {
            cap[from] += wire.c;
            continue;
        }
        double c_half = wire.c / (2.0 * segments_per_wire);
        double g = segments_per_wire / wire.r;
        int left = from;
        for (int segment = 0; segment < segments_per_wire; ++segment) {
            int right = segment + 1 == segments_per_wire ? to : nodes++;
            if (right >= static_cast<int>(cap.size()))
                cap.resize(right + 1, 0.0);
            cap[left] += c_half;
            cap[right] += c_half;
            branches.push_back({left, right, g});
            left = right;
        }
    }

    // node 0 is held by the source, the rest are unknowns
    int unknowns = nodes - 1;
    Moments y;
    y.y1 = std::accumulate(cap.begin(), cap.end(), 0.0);
    if (unknowns == 0)
        return y;

    std::vector<Eigen::Triplet<double>> entries;
    for (const Branch& branch : branches) {
        int a = branch.a - 1;
        int b = branch.b - 1;
        if (a >= 0)
            entries.emplace_back(a, a, branch.g);
        if (b >= 0)
            entries.emplace_back(b, b, branch.g);
        if (a >= 0 && b >= 0) {
            entries.emplace_back(a, b, -branch.g);
            entries.emplace_back(b, a, -branch.g);
        }
    }
    Eigen::SparseMatrix<double> conductance(unknowns, unknowns);
    conductance.setFromTriplets(entries.begin(), entries.end());
    Eigen::SimplicialLDLT<Eigen::SparseMatrix<double>> solver(conductance);
    if (solver.info() != Eigen::Success)
        fail("tree '", tree.name, "': ladder conductance matrix is singular");

    // G v_k = -C v_(k-1), v_0 = 1 everywhere, y_(k+1) = sum C v_k
    Eigen::VectorXd c_vec(unknowns);
    for (int i = 0; i < unknowns; ++i)
        c_vec[i] = cap[i + 1];
    Eigen::VectorXd v1 = solver.solve(-c_vec);
    Eigen::VectorXd v2 = solver.solve(-c_vec.cwiseProduct(v1));
    if (solver.info() != Eigen::Success)
        fail("tree '", tree.name, "': ladder moment solve failed");
    y.y2 = c_vec.dot(v1);
    y.y3 = c_vec.dot(v2);
    return y;
}

}  // namespace numpisheet
