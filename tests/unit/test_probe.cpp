#include <cstdio>

#include "bench.hpp"
#include "support.hpp"

namespace numpisheet::testing {

namespace {

namespace fs = std::filesystem;

const std::string root = NUMPISHEET_ROOT;

}  // namespace

// The two stub trees of the review probe (tests/cases/probe), every arc sense and edge of their
// cells at both slews, against ngspice: each point's delay ratio and the net model's driver
// slew, sink arrival and sink slew ratios, each bound 1.
TEST(Probe, StubTreesMeetTheirBounds)
{
    std::string runs = (fs::temp_directory_path() / "numpisheet_probe").string();
    fs::remove_all(runs);
    std::string errors;
    int status = run_command({"heldout", "--set", "unseen", "--trees", root + "/tests/cases/probe", "--cells",
                              "sky130_fd_sc_hd__a21oi_2,sky130_fd_sc_hdll__o21ai_2", "--slews", "all", "--char",
                              root + "/data/char/ss_n40C_1v44", "--method", root + "/data/method/ss_n40C_1v44.csv",
                              "--supported", root + "/data/supported/ss_n40C_1v44.csv", "--netlists",
                              root + "/build/extracted", "--out", runs + "/points.csv", "--runs", runs + "/runs",
                              "--workers", "2"},
                             errors);
    ASSERT_EQ(status, 0) << errors;

    Method method = read_method(root + "/data/method/ss_n40C_1v44.csv");
    std::vector<BenchPoint> points = read_points_csv(runs + "/points.csv");
    ASSERT_EQ(points.size(), 24u);
    std::string misses;
    for (const BenchPoint& point : points) {
        double delay = INFINITY;
        for (const Estimate& estimate : point.estimates)
            if (estimate.estimator == method.primary && estimate.ok)
                delay = estimate.ratio;
        NetRatios net = net_ratios(point, method.primary);
        double arrival = 0, slew = 0;
        for (double ratio : net.sink_arrival)
            arrival = std::max(arrival, ratio);
        for (double ratio : net.sink_slew)
            slew = std::max(slew, ratio);
        char line[400];
        std::snprintf(line, sizeof line, "%s %s %.1f ps: delay %.3f, driver slew %.3f, sink arrival %.3f, sink slew %.3f",
                      point.arc.name().c_str(), point.tree.c_str(), point.slew * 1e12, delay, net.driver_slew, arrival,
                      slew);
        std::printf("%s\n", line);
        for (auto [figure, ratio] : {std::pair<const char*, double>{"delay", delay}, {"driver slew", net.driver_slew},
                                     {"sink arrival", arrival}, {"sink slew", slew}})
            if (!(ratio <= 1)) {
                std::snprintf(line, sizeof line, "%s %s %.1f ps %s %.3f", point.arc.name().c_str(), point.tree.c_str(),
                              point.slew * 1e12, figure, ratio);
                misses += (misses.empty() ? "" : "; ") + std::string(line);
            }
    }
    MET_OR_LISTED(misses);
}

}  // namespace numpisheet::testing
