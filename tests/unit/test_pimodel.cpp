#include <gtest/gtest.h>

#include <cmath>
#include <cstdint>
#include <random>
#include <sstream>
#include <string>

#include "support.hpp"
#include "error.hpp"
#include "pimodel.hpp"

using namespace numpisheet;

namespace {

// Uniform in [low, high) from the raw engine output, so every library gives the same trees.
struct Random {
    std::mt19937_64 engine;
    explicit Random(std::uint64_t seed) : engine(seed) {}
    double uniform(double low, double high)
    {
        double unit = static_cast<double>(engine() >> 11) * 0x1.0p-53;
        return low + (high - low) * unit;
    }
    int below(int count) { return static_cast<int>(engine() % static_cast<std::uint64_t>(count)); }
};

Tree random_tree(std::uint64_t seed, int nodes)
{
    Random random(seed);
    Tree tree;
    tree.name = "random_" + std::to_string(seed);
    tree.node_count = nodes;
    std::vector<bool> has_child(nodes, false);
    for (int node = 1; node < nodes; ++node) {
        Wire wire;
        wire.from = random.below(node);
        wire.to = node;
        wire.r = random.uniform(20, 2000);
        wire.c = random.uniform(2e-15, 80e-15);
        has_child[wire.from] = true;
        tree.wires.push_back(wire);
    }
    for (int node = 1; node < nodes; ++node)
        if (!has_child[node] || random.below(4) == 0)
            tree.sinks.push_back({node, "sink", random.uniform(1e-15, 10e-15)});
    return tree;
}

double relative(double value, double reference) { return std::abs(value - reference) / std::abs(reference); }

// NaN wins, so a broken solve cannot hide behind a good one
double worse(double a, double b) { return std::isnan(a) || std::isnan(b) ? std::nan("") : std::max(a, b); }

double moment_error(const Moments& value, const Moments& reference)
{
    return worse(worse(relative(value.y1, reference.y1), relative(value.y2, reference.y2)),
                 relative(value.y3, reference.y3));
}

// "" within the bound of 1e-9 relative
std::string moment_miss(double worst, const std::string& against)
{
    if (worst < 1e-9)
        return "";
    std::ostringstream text;
    text << "rules against " << against << " differ by " << worst << " relative, bound 1e-9";
    return text.str();
}

Moments richardson(const Tree& tree)
{
    Moments coarse = ladder_moments(tree, 200);
    Moments fine = ladder_moments(tree, 400);
    return {(4 * fine.y1 - coarse.y1) / 3, (4 * fine.y2 - coarse.y2) / 3, (4 * fine.y3 - coarse.y3) / 3};
}

}  // namespace

TEST(PiModel, OpenWireHandCalculation)
{
    // Open line of R and C. Series terms of its admittance, x = s R C:
    //   Y = s C (1 + x/6 + x^2/120) / (1 + x/2 + x^2/24)
    //     = s C - s^2 R C^2 / 3 + s^3 R^2 C^3 (1/120 - 1/12 - 1/24 + 1/4)
    //     = s C - s^2 R C^2 / 3 + s^3 (2/15) R^2 C^3
    //   C2 = y2^2 / y3 = (R^2 C^4 / 9) / ((2/15) R^2 C^3) = 15/18 C = 5C/6
    //   R12 = -y3^2 / y2^3 = (4/225) R^4 C^6 / (R^3 C^6 / 27) = 108/225 R = 12R/25
    //   C1 = C - 5C/6 = C/6
    const double r = 1234.0;
    const double c = 87e-15;
    Pi pi = wire_in_series(r, c, Pi{});
    ASSERT_FALSE(pi.lumped);
    EXPECT_NEAR(pi.c1, c / 6, 1e-12 * c / 6);
    EXPECT_NEAR(pi.c2, 5 * c / 6, 1e-12 * 5 * c / 6);
    EXPECT_NEAR(pi.r, 12 * r / 25, 1e-12 * 12 * r / 25);
    EXPECT_NEAR(pi.c_total, c, 1e-12 * c);
}

TEST(PiModel, MomentsOfAPiRoundTrip)
{
    Pi pi = pi_from_moments({300e-15, -500.0 * 200e-15 * 200e-15, 500.0 * 500.0 * std::pow(200e-15, 3)});
    ASSERT_FALSE(pi.lumped);
    EXPECT_NEAR(pi.c1, 100e-15, 1e-27);
    EXPECT_NEAR(pi.c2, 200e-15, 1e-27);
    EXPECT_NEAR(pi.r, 500.0, 1e-9);
}

TEST(PiModel, LumpedMerges)
{
    Pi a = wire_in_series(0, 3e-15, Pi{});
    Pi b = wire_in_series(0, 5e-15, Pi{});
    ASSERT_TRUE(a.lumped);
    Pi both = merge_parallel(a, b);
    EXPECT_TRUE(both.lumped);
    EXPECT_DOUBLE_EQ(both.c_total, 8e-15);

    // lumped with a pi adds y1 only, in both orders
    Pi wire = wire_in_series(800, 40e-15, Pi{});
    for (Pi merged : {merge_parallel(a, wire), merge_parallel(wire, a)}) {
        EXPECT_FALSE(merged.lumped);
        EXPECT_DOUBLE_EQ(merged.y.y1, wire.y.y1 + 3e-15);
        EXPECT_DOUBLE_EQ(merged.y.y2, wire.y.y2);
        EXPECT_DOUBLE_EQ(merged.y.y3, wire.y.y3);
        EXPECT_NEAR(merged.c1, wire.c1 + 3e-15, 1e-27);
        EXPECT_NEAR(merged.r, wire.r, 1e-9);
    }

    // a zero-resistance wire in front of a pi adds its c to C1
    Pi front = wire_in_series(0, 7e-15, wire);
    EXPECT_NEAR(front.c1, wire.c1 + 7e-15, 1e-27);
    EXPECT_NEAR(front.c2, wire.c2, 1e-27);
}

TEST(PiModel, RulesMatchLadderOnRandomTrees)
{
    double worst = 0;
    for (std::uint64_t seed : {11u, 12u, 13u, 14u, 15u}) {
        Tree tree = random_tree(seed, 3 + static_cast<int>(seed % 5) * 2);
        Moments reference = richardson(tree);
        Pi pi = reduce_tree(tree).at(0);
        ASSERT_FALSE(pi.lumped);
        worst = worse(worst, moment_error(pi.y, reference));
    }
    std::printf("worst relative moment error against Richardson ladder: %.3g\n", worst);
    MET_OR_LISTED(moment_miss(worst, "the extrapolated ladder"));
}

TEST(PiModel, RulesMatchLadderWithShortedWires)
{
    double worst = 0;
    for (std::uint64_t seed : {51u, 52u, 53u}) {
        Tree tree = random_tree(seed, 9);
        for (size_t index = 0; index < tree.wires.size(); index += 3)
            tree.wires[index].r = 0;
        Moments reference = richardson(tree);
        Pi pi = reduce_tree(tree).at(0);
        worst = worse(worst, moment_error(pi.y, reference));
    }
    std::printf("with shorted wires: worst relative moment error %.3g\n", worst);
    MET_OR_LISTED(moment_miss(worst, "the extrapolated ladder with shorted wires"));
}

TEST(PiModel, LadderErrorShrinksAsSquareOfSegments)
{
    Tree tree = random_tree(21, 6);
    Moments reference = richardson(tree);
    Moments coarse = ladder_moments(tree, 200);
    Pi pi = reduce_tree(tree).at(0);
    double error200 = relative(coarse.y3, pi.y.y3);
    EXPECT_GT(error200, 1e-7);
    EXPECT_LT(error200, 1e-4);
    EXPECT_LT(relative(pi.y.y3, reference.y3), error200 / 100);
}

TEST(PiModel, RulesMatchLadderExactlyOnLumpedSegments)
{
    // Many r-only wires with caps at their nodes: one ladder section each, the same circuit
    // in both solves, so the merge and series rules are held exactly.
    Random random(31);
    Tree tree;
    tree.name = "lumped_segments";
    tree.node_count = 40;
    for (int node = 1; node < tree.node_count; ++node) {
        Wire wire;
        wire.from = node < 20 ? node - 1 : (node == 20 ? 5 : node - 1);
        wire.to = node;
        wire.r = random.uniform(5, 60);
        wire.c = 0;
        tree.wires.push_back(wire);
        tree.sinks.push_back({node, "seg", random.uniform(0.5e-15, 3e-15)});
    }
    Moments reference = ladder_moments(tree, 1);
    Pi pi = reduce_tree(tree).at(0);
    double worst = moment_error(pi.y, reference);
    std::printf("lumped segments: relative moment error %.3g\n", worst);
    MET_OR_LISTED(moment_miss(worst, "the lumped-segment MNA"));
}

TEST(PiModel, ReduceKeepsEveryNode)
{
    Tree tree = random_tree(41, 7);
    std::vector<Pi> pis = reduce_tree(tree);
    ASSERT_EQ(pis.size(), 7u);
    for (const Wire& wire : tree.wires) {
        // a leaf node holds its sink alone
        bool leaf = true;
        for (const Wire& other : tree.wires)
            leaf = leaf && other.from != wire.to;
        if (leaf) {
            EXPECT_TRUE(pis[wire.to].lumped);
        }
    }
    double total = 0;
    for (const Wire& wire : tree.wires)
        total += wire.c;
    for (const Sink& sink : tree.sinks)
        total += sink.c;
    EXPECT_NEAR(pis[0].c_total, total, 1e-12 * total);
}

TEST(PiModel, SinksOnTheDriverPinStayLumped)
{
    Tree tree;
    tree.name = "pin_only";
    tree.node_count = 1;
    tree.sinks = {{0, "a", 2e-15}, {0, "b", 3e-15}};
    Pi pi = reduce_tree(tree).at(0);
    EXPECT_TRUE(pi.lumped);
    EXPECT_DOUBLE_EQ(pi.c_total, 5e-15);
    EXPECT_TRUE(std::isfinite(pi.c1) && std::isfinite(pi.r) && std::isfinite(pi.c2));
    EXPECT_DOUBLE_EQ(ladder_moments(tree, 10).y1, 5e-15);
}

TEST(PiModel, MilliohmWiresStayFinite)
{
    Tree tree;
    tree.name = "milliohm";
    tree.node_count = 3;
    tree.wires = {{0, 1, "met1", 1, 1e-3, 20e-15}, {1, 2, "met1", 1, 1e-3, 20e-15}};
    tree.sinks = {{2, "a", 2e-15}};
    Pi pi = reduce_tree(tree).at(0);
    EXPECT_FALSE(pi.lumped);
    EXPECT_TRUE(std::isfinite(pi.c1) && std::isfinite(pi.r) && std::isfinite(pi.c2));
    EXPECT_NEAR(pi.c_total, 42e-15, 1e-27);
    EXPECT_GT(pi.r, 0);
    // below the 1e-6 Rs Ctotal cut for a 1 kohm driver
    EXPECT_LT(pi.r * pi.c2, 1e-6 * 1000.0 * pi.c_total);
}

TEST(PiModel, ZeroResistanceWireIsLumped)
{
    Tree tree;
    tree.name = "zero_r";
    tree.node_count = 2;
    tree.wires = {{0, 1, "met1", 1, 0, 20e-15}};
    tree.sinks = {{1, "a", 2e-15}};
    Pi pi = reduce_tree(tree).at(0);
    EXPECT_TRUE(pi.lumped);
    EXPECT_DOUBLE_EQ(pi.c_total, 22e-15);
    Moments ladder = ladder_moments(tree, 20);
    EXPECT_DOUBLE_EQ(ladder.y1, 22e-15);
    EXPECT_EQ(ladder.y2, 0);
}

TEST(PiModel, BadInputFails)
{
    EXPECT_THROW(wire_in_series(-1, 1e-15, Pi{}), Error);
    EXPECT_THROW(wire_in_series(std::nan(""), 1e-15, Pi{}), Error);
    EXPECT_THROW(wire_in_series(10, -1e-15, Pi{}), Error);
    EXPECT_THROW(pi_from_moments({1e-15, 1e-27, 1e-40}), Error);
    EXPECT_THROW(pi_from_moments({1e-15, -1e-27, 0}), Error);
    EXPECT_THROW(pi_from_moments({std::nan(""), -1e-27, 1e-40}), Error);

    Tree tree;
    tree.name = "broken";
    tree.node_count = 3;
    tree.wires = {{0, 1, "met1", 1, 10, 1e-15}};
    try {
        reduce_tree(tree);
        FAIL() << "unreached node accepted";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("broken"), std::string::npos) << error.what();
    }
    tree.wires.push_back({0, 1, "met1", 1, 10, 1e-15});
    EXPECT_THROW(reduce_tree(tree), Error);
    tree.wires = {{0, 1, "met1", 1, 10, 1e-15}, {1, 5, "met1", 1, 10, 1e-15}};
    EXPECT_THROW(reduce_tree(tree), Error);
    tree.wires = {{0, 1, "met1", 1, 10, 1e-15}, {1, 2, "met1", 1, 10, 1e-15}};
    tree.sinks = {{7, "a", 1e-15}};
    EXPECT_THROW(reduce_tree(tree), Error);
    EXPECT_THROW(ladder_moments(tree, 0), Error);
}
