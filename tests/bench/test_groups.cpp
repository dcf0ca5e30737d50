// The grouping rule of the bench's decks (decks/groups.h): clusters of copies by output
// transition (checked against a brute-force enumeration), the step ladder and its search, and
// the groups file.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <random>
#include <set>
#include <string>
#include <tuple>
#include <unistd.h>
#include <vector>

#include "core/error.h"
#include "decks/groups.h"

using namespace gbw::decks;

namespace {

// The cost the rule minimizes, computed here from the groups alone.
double costOf(const std::vector<std::vector<Copy>>& groups, const std::vector<PilotCopy>& pilot, double ramp_start) {
  std::map<Copy, PilotCopy> by;
  for (const auto& p : pilot) by[p.copy] = p;
  double sum = 0;
  for (const auto& g : groups) {
    double stop = -std::numeric_limits<double>::infinity(), edge = std::numeric_limits<double>::infinity();
    for (const auto& c : g) {
      stop = std::max(stop, by.at(c).stop_ns);
      edge = std::min(edge, by.at(c).transition_ns);
    }
    sum += static_cast<double>(g.size()) * (stop - ramp_start) / edge;
  }
  return sum;
}

// The least cost over every cut of the copies, sorted by transition, into at most max_groups
// contiguous runs (2^(n-1) cut sets).
double bruteForceMin(std::vector<PilotCopy> p, std::size_t max_groups, double ramp_start) {
  std::sort(p.begin(), p.end(), [](const PilotCopy& a, const PilotCopy& b) { return a.transition_ns < b.transition_ns; });
  const std::size_t n = p.size();
  double best = std::numeric_limits<double>::infinity();
  for (unsigned long mask = 0; mask < (1ul << (n - 1)); ++mask) {
    std::vector<std::vector<Copy>> groups(1);
    for (std::size_t k = 0; k < n; ++k) {
      if (k > 0 && (mask >> (k - 1)) & 1ul) groups.emplace_back();
      groups.back().push_back(p[k].copy);
    }
    if (groups.size() > max_groups) continue;
    best = std::min(best, costOf(groups, p, ramp_start));
  }
  return best;
}

// Pilot figures of n copies with all values different: transitions and stop times drawn from a
// fixed seed, stop times loosely following the transitions (slow edges end late), plus noise.
std::vector<PilotCopy> randomPilot(std::size_t n, unsigned seed, double ramp_start) {
  std::mt19937_64 rng(seed);
  std::uniform_real_distribution<double> u(0.0, 1.0);
  const auto copies = allCopies(8, 8);
  std::vector<std::size_t> pick(copies.size());
  for (std::size_t k = 0; k < pick.size(); ++k) pick[k] = k;
  std::shuffle(pick.begin(), pick.end(), rng);
  std::vector<PilotCopy> out;
  std::set<double> seen;
  for (std::size_t k = 0; k < n; ++k) {
    PilotCopy p;
    p.copy = copies[pick[k]];
    p.transition_ns = 0.005 + 2.0 * u(rng) * u(rng);
    p.stop_ns = ramp_start + 0.05 + 3.0 * p.transition_ns * (0.5 + u(rng)) + 0.3 * u(rng);
    EXPECT_TRUE(seen.insert(p.transition_ns).second && seen.insert(p.stop_ns).second);
    out.push_back(p);
  }
  return out;
}

// Checks that the groups are a partition of the pilot's copies into contiguous runs of the
// transition order, fastest group first, each in the order of allCopies.
void expectContiguousPartition(const std::vector<std::vector<Copy>>& groups, const std::vector<PilotCopy>& pilot) {
  std::map<Copy, double> tr;
  for (const auto& p : pilot) tr[p.copy] = p.transition_ns;
  std::set<Copy> all;
  double last_max = -1;
  std::size_t total = 0;
  for (const auto& g : groups) {
    ASSERT_FALSE(g.empty());
    EXPECT_TRUE(std::is_sorted(g.begin(), g.end())) << "a group's copies are not in the order of allCopies";
    double lo = std::numeric_limits<double>::infinity(), hi = -1;
    for (const auto& c : g) {
      lo = std::min(lo, tr.at(c));
      hi = std::max(hi, tr.at(c));
      all.insert(c);
      ++total;
    }
    EXPECT_GT(lo, last_max) << "groups are not contiguous runs of the transition order, fastest first";
    last_max = hi;
  }
  EXPECT_EQ(total, pilot.size());
  EXPECT_EQ(all.size(), pilot.size());
}

}  // namespace

// A small case whose group costs are written out below (ramp start 0): A (edge 1, stop 10), B (2, 11), C (10, 100), D (11, 101).
//   2 groups: {A}{BCD} 10 + 3*101/2 = 161.5; {AB}{CD} 2*11/1 + 2*101/10 = 42.2;
//             {ABC}{D} 300 + 101/11 = 309.2                                    -> {AB}{CD}
//   3 groups: {A}{B}{CD} 10 + 5.5 + 20.2 = 35.7; {AB}{C}{D} 22 + 10 + 9.18 = 41.2;
//             {A}{BC}{D} 10 + 100 + 9.18 = 119.2                               -> {A}{B}{CD}
TEST(ClusterCopies, CostsWrittenOutInTheComment) {
  const Copy A{0, 1, false}, B{0, 0, true}, C{1, 1, true}, D{1, 0, false};
  const std::vector<PilotCopy> pilot = {{D, 11, 101}, {B, 2, 11}, {C, 10, 100}, {A, 1, 10}};
  const auto two = clusterCopies(pilot, 2, 0.0);
  ASSERT_EQ(two.size(), 2u);
  // Copies in each group in the order of allCopies: B (a0r0_0) before A (a0f0_1), D (a0f1_0) before C (a0r1_1).
  EXPECT_EQ(two[0], (std::vector<Copy>{B, A}));
  EXPECT_EQ(two[1], (std::vector<Copy>{D, C}));
  EXPECT_NEAR(costOf(two, pilot, 0.0), 42.2, 1e-12);
  const auto three = clusterCopies(pilot, 3, 0.0);
  ASSERT_EQ(three.size(), 3u);
  EXPECT_EQ(three[0], (std::vector<Copy>{A}));
  EXPECT_EQ(three[1], (std::vector<Copy>{B}));
  EXPECT_EQ(three[2], (std::vector<Copy>{D, C}));
  EXPECT_NEAR(costOf(three, pilot, 0.0), 35.7, 1e-12);
  // One group: everything together.
  const auto one = clusterCopies(pilot, 1, 0.0);
  ASSERT_EQ(one.size(), 1u);
  EXPECT_EQ(one[0], (std::vector<Copy>{B, A, D, C}));
}

// The ramp start and the stop times enter the cost, each tipping the cut one way or the other.
// A (edge 1, stop 1.0), B (2, 2.0), C (4, 3.9):
//   ramp start 0:   {A}{BC} 1 + 2*3.9/2 = 4.9;      {AB}{C} 2*2/1 + 3.9/4 = 4.975  -> {A}{BC}
//   ramp start 0.9: {A}{BC} 0.1 + 2*3/2 = 3.1;      {AB}{C} 2*1.1 + 3/4 = 2.95    -> {AB}{C}
// and with B's stop at 1.5, ramp start 0: {A}{BC} 4.9; {AB}{C} 3 + 0.975 = 3.975 -> {AB}{C}.
TEST(ClusterCopies, RampStartAndStopTimesMoveTheCut) {
  const Copy A{0, 0, true}, B{0, 0, false}, C{1, 0, true};
  const std::vector<PilotCopy> p = {{A, 1, 1.0}, {B, 2, 2.0}, {C, 4, 3.9}};
  const auto at0 = clusterCopies(p, 2, 0.0);
  ASSERT_EQ(at0.size(), 2u);
  EXPECT_EQ(at0[0], (std::vector<Copy>{A}));
  EXPECT_EQ(at0[1], (std::vector<Copy>{B, C}));
  EXPECT_NEAR(costOf(at0, p, 0.0), 4.9, 1e-12);
  const auto late = clusterCopies(p, 2, 0.9);
  ASSERT_EQ(late.size(), 2u);
  EXPECT_EQ(late[0], (std::vector<Copy>{A, B}));
  EXPECT_EQ(late[1], (std::vector<Copy>{C}));
  EXPECT_NEAR(costOf(late, p, 0.9), 2.95, 1e-12);
  const auto early_b = clusterCopies({{A, 1, 1.0}, {B, 2, 1.5}, {C, 4, 3.9}}, 2, 0.0);
  ASSERT_EQ(early_b.size(), 2u);
  EXPECT_EQ(early_b[0], (std::vector<Copy>{A, B}));
  EXPECT_EQ(early_b[1], (std::vector<Copy>{C}));
}

// Dynamic programming against brute force on several small inputs (all values different).
TEST(ClusterCopies, ReachesTheBruteForceMinimum) {
  for (unsigned seed = 1; seed <= 12; ++seed)
    for (std::size_t n : {1u, 2u, 3u, 5u, 8u, 11u})
      for (std::size_t g : {1u, 2u, 3u, 4u}) {
        const double start = seed % 2 ? 0.05 : 0.0;
        const auto pilot = randomPilot(n, seed * 31 + static_cast<unsigned>(n), start);
        const auto groups = clusterCopies(pilot, g, start);
        EXPECT_EQ(groups.size(), std::min(g, n)) << "seed " << seed << " n " << n << " g " << g;
        expectContiguousPartition(groups, pilot);
        const double want = bruteForceMin(pilot, g, start);
        const double got = costOf(groups, pilot, start);
        EXPECT_NEAR(got, want, 1e-9 * want) << "seed " << seed << " n " << n << " g " << g;
      }
}

// The result does not depend on the order the copies come in.
TEST(ClusterCopies, IndependentOfInputOrder) {
  std::mt19937 rng(5);
  for (unsigned seed = 1; seed <= 6; ++seed) {
    auto pilot = randomPilot(10, seed, 0.05);
    const auto first = clusterCopies(pilot, 3, 0.05);
    for (int round = 0; round < 5; ++round) {
      std::shuffle(pilot.begin(), pilot.end(), rng);
      EXPECT_EQ(clusterCopies(pilot, 3, 0.05), first) << "seed " << seed << " round " << round;
    }
    std::reverse(pilot.begin(), pilot.end());
    EXPECT_EQ(clusterCopies(pilot, 3, 0.05), first) << "seed " << seed << " reversed";
  }
}

// Copies of several arcs are grouped together by time scale (issue 7: every copy of every arc of
// the cell in one deck set). Against a plain dynamic programme written out here (every cut of the
// sorted copies, the latest stop recomputed for each group) on copies of four arcs, and a
// partition for the full 4 x 98 copies of hd or4_2's grids.
TEST(ClusterCopies, CopiesOfSeveralArcsAgainstAPlainProgrammeAndTheFullSet) {
  auto plain = [](std::vector<PilotCopy> p, std::size_t g, double start) {
    std::sort(p.begin(), p.end(), [](const PilotCopy& a, const PilotCopy& b) {
      return a.transition_ns != b.transition_ns ? a.transition_ns < b.transition_ns : a.copy < b.copy;
    });
    const std::size_t n = p.size();
    g = std::min(g, n);
    const double inf = std::numeric_limits<double>::infinity();
    std::vector<std::vector<double>> best(g + 1, std::vector<double>(n + 1, inf));
    best[0][0] = 0;
    for (std::size_t k = 1; k <= g; ++k)
      for (std::size_t b = k; b <= n; ++b)
        for (std::size_t a = k - 1; a < b; ++a) {
          if (best[k - 1][a] == inf) continue;
          double stop = 0;
          for (std::size_t q = a; q < b; ++q) stop = std::max(stop, p[q].stop_ns);
          best[k][b] = std::min(best[k][b], best[k - 1][a] + static_cast<double>(b - a) * (stop - start) / p[a].transition_ns);
        }
    return best[g][n];
  };
  std::mt19937_64 rng(7);
  std::uniform_real_distribution<double> u(0.0, 1.0);
  for (const std::size_t per_arc : {15u, 98u}) {
    std::vector<PilotCopy> pilot;
    for (std::size_t arc = 0; arc < 4; ++arc) {
      const auto copies = allCopies(7, 7, arc);
      for (std::size_t k = 0; k < per_arc; ++k) {
        PilotCopy pc;
        pc.copy = copies[(k * 37) % copies.size()];
        pc.transition_ns = 0.01 + 1.5 * u(rng) * u(rng);
        pc.stop_ns = 0.05 + 0.05 + 3.0 * pc.transition_ns * (0.5 + u(rng));
        pilot.push_back(pc);
      }
    }
    for (const std::size_t g : {3u, 16u, 32u}) {
      const auto groups = clusterCopies(pilot, g, 0.05);
      ASSERT_EQ(groups.size(), g);
      expectContiguousPartition(groups, pilot);
      std::set<std::size_t> arcs;
      for (const auto& grp : groups)
        for (const auto& c : grp) arcs.insert(c.arc);
      EXPECT_EQ(arcs.size(), 4u);
      if (per_arc <= 15) {
        const double want = plain(pilot, g, 0.05);
        EXPECT_NEAR(costOf(groups, pilot, 0.05), want, 1e-9 * want) << "g " << g;
      }
    }
  }
  // Equal transitions of two arcs: the tie goes by copy (arc 0's first), in either input order.
  const Copy a0{2, 2, true, 0}, a1{2, 2, true, 1}, slow{6, 6, false, 1};
  for (const auto& pilot : {std::vector<PilotCopy>{{a1, 0.1, 1.0}, {a0, 0.1, 1.0}, {slow, 1.0, 4.0}},
                            std::vector<PilotCopy>{{slow, 1.0, 4.0}, {a0, 0.1, 1.0}, {a1, 0.1, 1.0}}}) {
    const auto g = clusterCopies(pilot, 2, 0.05);
    ASSERT_EQ(g.size(), 2u);
    EXPECT_EQ(g[0], (std::vector<Copy>{a0, a1}));
    EXPECT_EQ(g[1], (std::vector<Copy>{slow}));
  }
}

TEST(ClusterCopies, MoreGroupsAllowedThanCopies) {
  const Copy A{0, 0, true}, B{0, 1, false}, C{2, 0, true};
  const auto g = clusterCopies({{C, 0.3, 2.0}, {A, 0.1, 1.0}, {B, 0.2, 1.5}}, 10, 0.05);
  ASSERT_EQ(g.size(), 3u);
  EXPECT_EQ(g[0], (std::vector<Copy>{A}));
  EXPECT_EQ(g[1], (std::vector<Copy>{B}));
  EXPECT_EQ(g[2], (std::vector<Copy>{C}));
  const auto one = clusterCopies({{C, 0.3, 2.0}}, 4, 0.05);
  ASSERT_EQ(one.size(), 1u);
  EXPECT_EQ(one[0], (std::vector<Copy>{C}));
}

TEST(ClusterCopies, ErrorsThrow) {
  const Copy A{0, 0, true}, B{0, 1, false};
  EXPECT_THROW(clusterCopies({}, 3, 0.05), gbw::Error);
  EXPECT_THROW(clusterCopies({{A, 0.1, 1.0}}, 0, 0.05), gbw::Error);
  // A non-positive or non-finite transition, given first or second.
  for (double bad : {0.0, -0.1, std::nan(""), std::numeric_limits<double>::infinity()}) {
    EXPECT_THROW(clusterCopies({{A, bad, 1.0}, {B, 0.2, 1.5}}, 2, 0.05), gbw::Error) << bad;
    EXPECT_THROW(clusterCopies({{B, 0.2, 1.5}, {A, bad, 1.0}}, 2, 0.05), gbw::Error) << bad;
  }
  // A stop time not after the ramp start (before it or at it), or not finite.
  for (double bad : {0.01, 0.05, std::nan("")}) {
    EXPECT_THROW(clusterCopies({{A, 0.1, bad}, {B, 0.2, 1.5}}, 2, 0.05), gbw::Error) << bad;
    EXPECT_THROW(clusterCopies({{B, 0.2, 1.5}, {A, 0.1, bad}}, 2, 0.05), gbw::Error) << bad;
  }
  try {
    clusterCopies({{A, 0.1, 1.0}, {B, 0.2, 1.5}, {A, 0.3, 2.0}}, 2, 0.05);
    ADD_FAILURE() << "a copy given twice was grouped";
  } catch (const gbw::Error& e) {
    EXPECT_NE(std::string(e.what()).find("a0r0_0"), std::string::npos) << e.what();
  }
  EXPECT_NO_THROW(clusterCopies({{A, 0.1, 0.0501}, {B, 0.2, 1.5}}, 2, 0.05));
}

TEST(StepLadder, EntriesReferenceAndBound) {
  const auto& l = stepLadder();
  ASSERT_EQ(l.size(), 22u);
  EXPECT_EQ(l[0].tmax_ps, 8.0);
  EXPECT_EQ(l[0].reltol, 1e-4);
  EXPECT_EQ(l[1].tmax_ps, 8.0);
  EXPECT_EQ(l[1].reltol, 1e-5);
  EXPECT_EQ(l[20].tmax_ps, 0.25);
  EXPECT_EQ(l[21].reltol, 1e-5);
  for (std::size_t k = 2; k < l.size(); k += 2) EXPECT_LT(l[k].tmax_ps, l[k - 2].tmax_ps) << k;
  const LadderStep r = referenceOf({2.0, 1e-4}, 0.25, 0.1);
  EXPECT_NEAR(r.tmax_ps, 0.5, 1e-15);
  EXPECT_NEAR(r.reltol, 1e-5, 1e-20);
  const LadderStep r2 = referenceOf({0.75, 1e-5}, 0.5, 0.2);
  EXPECT_NEAR(r2.tmax_ps, 0.375, 1e-15);
  EXPECT_NEAR(r2.reltol, 2e-6, 1e-20);
  EXPECT_NEAR(groupStopBoundNs(1.05, 0.05), 0.05 + 2.0 + 1.0, 1e-12);
  EXPECT_NEAR(groupStopBoundNs(3.05, 0.05), 0.05 + 6.0 + 1.0, 1e-12);
}

// The start entry: the coarsest at reltol 1e-4 whose step is at most the fastest edge / 10.
TEST(StepLadder, StartFromTheFastestEdge) {
  // 0.2 ns -> 20 ps: 8 ps (entry 0); 0.05 ns -> 5 ps: 4 ps (entry 4); 0.025 ns -> 2.5 ps: 2 ps
  // (entry 8); 0.009 ns -> 0.9 ps: 0.75 ps (entry 14); 0.0045 -> 0.45 ps: 0.35 ps (entry 18).
  EXPECT_EQ(ladderStart(0.2), 0u);
  EXPECT_EQ(ladderStart(5.0), 0u);
  EXPECT_EQ(ladderStart(0.05), 4u);
  EXPECT_EQ(ladderStart(0.025), 8u);
  EXPECT_EQ(ladderStart(0.009), 14u);
  EXPECT_EQ(ladderStart(0.0045), 18u);
  // Below the finest entry (0.1 ps wanted): the finest entry at reltol 1e-4.
  EXPECT_EQ(ladderStart(0.001), 20u);
  EXPECT_EQ(ladderStart(1e-6), 20u);
  // A faster edge never starts coarser.
  EXPECT_LE(ladderStart(0.05), ladderStart(0.025));
  EXPECT_GE(ladderStart(0.009), ladderStart(0.025));
  for (double e : {1.0, 0.1, 0.03, 0.011, 0.007, 0.004, 0.003, 0.0025}) {
    const std::size_t k = ladderStart(e);
    EXPECT_EQ(stepLadder()[k].reltol, 1e-4) << e;
    EXPECT_LE(stepLadder()[k].tmax_ps, e * 1e3 / kStartEdgeOverStep) << e;
    if (k >= 2) {
      EXPECT_GT(stepLadder()[k - 2].tmax_ps, e * 1e3 / kStartEdgeOverStep) << e;
    }
  }
  EXPECT_THROW(ladderStart(0.0), gbw::Error);
  EXPECT_THROW(ladderStart(-0.1), gbw::Error);
  EXPECT_THROW(ladderStart(std::nan("")), gbw::Error);
}

namespace {
// A trial of fixed differences per entry; an entry not listed is a test error.
std::function<double(std::size_t)> table(const std::map<std::size_t, double>& d, std::vector<std::size_t>* asked) {
  return [d, asked](std::size_t k) {
    asked->push_back(k);
    auto it = d.find(k);
    if (it == d.end()) throw std::runtime_error("entry " + std::to_string(k) + " was not expected to be tried");
    return it->second;
  };
}
std::vector<std::size_t> indices(const std::vector<LadderTrial>& t) {
  std::vector<std::size_t> out;
  for (const auto& x : t) out.push_back(x.index);
  return out;
}
}  // namespace

TEST(SearchLadder, StartPassesThenCoarserUntilOneFails) {
  std::vector<std::size_t> asked;
  std::vector<LadderTrial> trials;
  const std::size_t k = searchLadder(6, table({{6, 0.01}, {5, 0.02}, {4, 0.05}, {3, 0.5}}, &asked), 0.05, &trials);
  EXPECT_EQ(k, 4u);  // the coarsest passing entry; 0.05 at a margin of 0.05 passes
  EXPECT_EQ(asked, (std::vector<std::size_t>{6, 5, 4, 3}));
  ASSERT_EQ(trials.size(), 4u);
  EXPECT_EQ(indices(trials), asked);
  EXPECT_TRUE(trials[0].pass && trials[1].pass && trials[2].pass);
  EXPECT_FALSE(trials[3].pass);
  EXPECT_EQ(trials[1].largest_diff_ps, 0.02);
  EXPECT_EQ(trials[3].largest_diff_ps, 0.5);
  // Passing all the way up: the coarsest entry of the ladder.
  asked.clear();
  trials.clear();
  EXPECT_EQ(searchLadder(2, table({{2, 0.0}, {1, 0.01}, {0, 0.02}}, &asked), 0.05, &trials), 0u);
  EXPECT_EQ(indices(trials), (std::vector<std::size_t>{2, 1, 0}));
  // Start at the coarsest entry and pass: nothing else is tried.
  asked.clear();
  EXPECT_EQ(searchLadder(0, table({{0, 0.01}}, &asked), 0.05, nullptr), 0u);
  EXPECT_EQ(asked, (std::vector<std::size_t>{0}));
}

TEST(SearchLadder, StartFailsThenFinerUntilOnePasses) {
  std::vector<std::size_t> asked;
  std::vector<LadderTrial> trials;
  const std::size_t k = searchLadder(4, table({{4, 0.2}, {5, 0.06}, {6, 0.04}}, &asked), 0.05, &trials);
  EXPECT_EQ(k, 6u);
  EXPECT_EQ(indices(trials), (std::vector<std::size_t>{4, 5, 6}));
  EXPECT_FALSE(trials[0].pass);
  EXPECT_FALSE(trials[1].pass);
  EXPECT_TRUE(trials[2].pass);
  EXPECT_EQ(trials[0].largest_diff_ps, 0.2);
  // Passing only at the finest entry.
  trials.clear();
  std::map<std::size_t, double> d;
  for (std::size_t e = 15; e < 21; ++e) d[e] = 1.0;
  d[21] = 0.01;
  EXPECT_EQ(searchLadder(15, table(d, &asked), 0.05, &trials), 21u);
  EXPECT_EQ(trials.size(), 7u);
}

TEST(SearchLadder, NothingPassesNaNOrBadStartThrows) {
  std::vector<std::size_t> asked;
  std::vector<LadderTrial> trials;
  std::map<std::size_t, double> d;
  for (std::size_t e = 0; e < stepLadder().size(); ++e) d[e] = 0.5;
  try {
    searchLadder(10, table(d, &asked), 0.05, &trials);
    ADD_FAILURE() << "a ladder where nothing passes returned";
  } catch (const gbw::Error& e) {
    EXPECT_NE(std::string(e.what()).find("0.25 ps"), std::string::npos) << e.what();
  }
  EXPECT_EQ(trials.size(), 12u);  // entries 10..21, every one recorded
  EXPECT_EQ(trials.back().index, 21u);
  // A trial without a difference: at the start, or later in the search.
  EXPECT_THROW(searchLadder(3, [](std::size_t) { return std::nan(""); }, 0.05, nullptr), gbw::Error);
  EXPECT_THROW(searchLadder(3, [](std::size_t k) { return k == 3 ? 0.01 : std::nan(""); }, 0.05, nullptr), gbw::Error);
  EXPECT_THROW(searchLadder(3, [](std::size_t k) { return k == 3 ? 1.0 : std::numeric_limits<double>::infinity(); }, 0.05, nullptr),
               gbw::Error);
  EXPECT_THROW(searchLadder(stepLadder().size(), [](std::size_t) { return 0.0; }, 0.05, nullptr), gbw::Error);
}

namespace {
std::string tempPath(const std::string& name) {
  return ::testing::TempDir() + "gbw_groups_" + std::to_string(getpid()) + "_" + name;
}
GroupPlan plan(std::size_t id, std::vector<Copy> copies, LadderStep s, double tstop) {
  GroupPlan g;
  g.id = id;
  g.copies = std::move(copies);
  g.setting = s;
  g.tstop_ns = tstop;
  g.pilot_stop_ns = tstop / 3 + 0.1234567890123;
  g.pilot_edge_ns = 0.0123456789012345;
  g.cost = 12345.678901234567;
  return g;
}
}  // namespace

TEST(GroupsFile, WriteAndReadBack) {
  std::vector<GroupPlan> groups = {plan(0, {Copy{0, 0, true}, Copy{0, 1, false}}, {0.75, 1e-5}, 2.2),
                                   plan(1, {Copy{6, 6, false}, Copy{3, 2, true}, Copy{0, 0, false}}, {4, 1e-4}, 10.7)};
  groups[0].trials = {{8, 0.01, true}, {7, 0.2, false}};
  const std::string p = tempPath("roundtrip.tsv");
  writeGroups(p, groups, "Grouping rule of hd or4_2 A>X tt\nsecond header line");
  const auto back = readGroups(p);
  ASSERT_EQ(back.size(), groups.size());
  for (std::size_t k = 0; k < groups.size(); ++k) {
    EXPECT_EQ(back[k].id, groups[k].id);
    EXPECT_EQ(back[k].copies, groups[k].copies);
    EXPECT_EQ(back[k].setting.tmax_ps, groups[k].setting.tmax_ps);
    EXPECT_EQ(back[k].setting.reltol, groups[k].setting.reltol);
    EXPECT_EQ(back[k].tstop_ns, groups[k].tstop_ns);
    EXPECT_EQ(back[k].pilot_stop_ns, groups[k].pilot_stop_ns);
    EXPECT_EQ(back[k].pilot_edge_ns, groups[k].pilot_edge_ns);
    EXPECT_EQ(back[k].cost, groups[k].cost);
  }
  std::ifstream in(p);
  std::string first, second;
  std::getline(in, first);
  std::getline(in, second);
  EXPECT_EQ(first, "# Grouping rule of hd or4_2 A>X tt");
  EXPECT_EQ(second, "# second header line");
  std::filesystem::remove(p);
}

TEST(GroupsFile, GarbledFilesThrow) {
  const std::string head = "group\ttmax_ps\treltol\ttstop_ns\tpilot_stop_ns\tpilot_edge_ns\tcost\ttrials\tcopies\n";
  const std::string good = "0\t2\t0.0001\t3.5\t1.2\t0.05\t100\t-\ta0r0_0,a0f0_1\n";
  const std::string good2 = "1\t4\t0.0001\t9.5\t4.2\t0.5\t80\t-\ta0r1_1\n";
  const std::string p = tempPath("garbled.tsv");
  auto write = [&](const std::string& text) { std::ofstream(p) << text; };
  write("# comment\n" + head + good + good2);
  ASSERT_EQ(readGroups(p).size(), 2u);
  EXPECT_THROW(readGroups(tempPath("no_such_file.tsv")), gbw::Error);
  // Each case with a piece of the message it must give.
  const std::vector<std::tuple<std::string, std::string, std::string>> bad = {
      {"no header", good + good2, "not a groups header"},
      {"header only: no groups", head, "no groups"},
      {"empty file", "", "no groups header"},
      {"8 fields", head + "0\t2\t0.0001\t3.5\t1.2\t0.05\t100\ta0r0_0,a0f0_1\n" + good2, "9 fields expected, 8 found"},
      {"10 fields", head + good + "1\t4\t0.0001\t9.5\t4.2\t0.5\t80\t-\ta0r1_1\textra\n", "9 fields expected, 10 found"},
      {"a non-number", head + "0\t2ps\t0.0001\t3.5\t1.2\t0.05\t100\t-\ta0r0_0,a0f0_1\n", "not a number '2ps'"},
      {"an empty number", head + "0\t2\t\t3.5\t1.2\t0.05\t100\t-\ta0r0_0,a0f0_1\n", "not a number ''"},
      {"a non-positive step", head + "0\t0\t0.0001\t3.5\t1.2\t0.05\t100\t-\ta0r0_0,a0f0_1\n", "must be positive"},
      {"a non-positive reltol", head + "0\t2\t-1e-4\t3.5\t1.2\t0.05\t100\t-\ta0r0_0,a0f0_1\n", "must be positive"},
      {"a copy in two groups", head + good + "1\t4\t0.0001\t9.5\t4.2\t0.5\t80\t-\ta0r1_1,a0f0_1\n", "a0f0_1 is in two groups"},
      {"a copy twice in one group", head + "0\t2\t0.0001\t3.5\t1.2\t0.05\t100\t-\ta0r0_0,a0r0_0\n", "a0r0_0 is in two groups"},
      {"an empty copy list", head + "0\t2\t0.0001\t3.5\t1.2\t0.05\t100\t-\t\n" + good2, "a group without copies"},
      {"a garbled trial", head + "0\t2\t0.0001\t3.5\t1.2\t0.05\t100\t2/0.0001:0.01\ta0r0_0\n", "is not step/reltol"},
      {"a trial off the ladder", head + "0\t2\t0.0001\t3.5\t1.2\t0.05\t100\t2.5/0.0001:0.01:pass\ta0r0_0\n", "not at an entry"},
      {"an empty copy in the list", head + "0\t2\t0.0001\t3.5\t1.2\t0.05\t100\t-\ta0r0_0,,a0f0_1\n", "'' is not a copy name"},
      {"a comma for a copy list", head + "0\t2\t0.0001\t3.5\t1.2\t0.05\t100\t-\t,\n", "'' is not a copy name"},
      {"a garbled copy", head + "0\t2\t0.0001\t3.5\t1.2\t0.05\t100\t-\ta0r0_0,x0_1\n", "'x0_1' is not a copy name"},
  };
  for (const auto& [what, text, named] : bad) {
    write(text);
    try {
      readGroups(p);
      ADD_FAILURE() << what << ": read";
    } catch (const gbw::Error& e) {
      EXPECT_NE(std::string(e.what()).find(named), std::string::npos) << what << ": " << e.what();
    }
  }
  std::filesystem::remove(p);
}

// A group's pilot figures: the latest stop (max) and the fastest edge (min) over its copies, on
// unequal inputs in both orders (a min taken for the stop, or a max for the edge, fails).
TEST(GroupPilotFigures, LatestStopAndFastestEdgeInBothOrders) {
  const Copy a{0, 0, true}, b{3, 2, false};
  const std::vector<PilotCopy> pilot = {{a, 0.020, 0.30}, {b, 0.150, 2.10}, {Copy{1, 1, true}, 0.001, 9.0}};
  for (const auto& order : {std::vector<Copy>{a, b}, std::vector<Copy>{b, a}}) {
    const auto f = groupPilotFigures(order, pilot);
    EXPECT_DOUBLE_EQ(f.latest_stop_ns, 2.10) << order[0].tag();
    EXPECT_DOUBLE_EQ(f.fastest_edge_ns, 0.020) << order[0].tag();
    EXPECT_DOUBLE_EQ(groupStopBoundNs(f.latest_stop_ns, 0.05), 0.05 + 2.0 * (2.10 - 0.05) + 1.0);
  }
  // The pilot's own order does not matter either.
  std::vector<PilotCopy> reversed(pilot.rbegin(), pilot.rend());
  EXPECT_DOUBLE_EQ(groupPilotFigures({a, b}, reversed).latest_stop_ns, 2.10);
  EXPECT_THROW(groupPilotFigures({Copy{5, 5, true}}, pilot), gbw::Error);
  EXPECT_THROW(groupPilotFigures({}, pilot), gbw::Error);
}
