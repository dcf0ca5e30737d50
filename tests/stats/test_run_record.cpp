// The run record of a run folder (run.tsv; docs/formats.md, "Sample-set and file hashes" and "Run record") and the resume
// rule: the record's hashes and format, the observed sense from output levels, and prepare() on
// hd or4_2 A->X at tt (no simulation): a resume with the same settings proceeds, one with any
// changed setting is refused naming the setting and both values.
#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "bench/characterize.h"
#include "core/error.h"
#include "core/hash.h"
#include "core/paths.h"
#include "core/record.h"
#include "prepared.h"

using namespace gbw;

namespace {

std::string readAll(const std::string& path) { return fileBytes(path); }

void writeAll(const std::string& path, const std::string& text) {
  std::ofstream f(path, std::ios::binary);
  f << text;
}

// prepare() must throw, naming `key` and both values.
void expectRefused(const bench::Options& o, const std::string& key, const std::string& before, const std::string& now) {
  try {
    bench::prepare(o);
    ADD_FAILURE() << "a resume with another " << key << " was not refused";
  } catch (const Error& e) {
    const std::string m = e.what();
    EXPECT_NE(m.find(key + ": '" + before + "' in run.tsv, this run has '" + now + "'"), std::string::npos) << m;
  }
}

bench::Options or4Options(const std::string& dir, std::size_t samples) {
  gbw::testing::requireKit();
  bench::Options o;
  o.samples = samples;
  o.workers = 1;
  o.run_dir = dir;
  return o;
}

}  // namespace

// FNV-1a 64 as docs/formats.md fixes it (its published test vectors).
TEST(RunRecord, Fnv1a64TestVectors) {
  EXPECT_EQ(textHash(""), "fnv1a64:cbf29ce484222325");
  EXPECT_EQ(textHash("a"), "fnv1a64:af63dc4c8601ec8c");
  EXPECT_EQ(textHash("foobar"), "fnv1a64:85944171f73967e8");
}

TEST(RunRecord, NumbersReadBackAndSmallOnesTakeAnExponent) {
  EXPECT_EQ(bench::recordNumber(1e-4), "1e-4");
  EXPECT_EQ(bench::recordNumber(1e-5), "1e-5");
  EXPECT_EQ(bench::recordNumber(4), "4");
  EXPECT_EQ(bench::recordNumber(0.025), "0.025");
  EXPECT_EQ(bench::recordNumber(1.8), "1.8");
  EXPECT_EQ(bench::recordNumber(-40), "-40");
  for (double v : {0.1 + 0.2, 1.0 / 3.0, 2.5e-7, 0.0})
    EXPECT_EQ(std::strtod(bench::recordNumber(v).c_str(), nullptr), v) << bench::recordNumber(v);
}

// The reader fails naming the file and line on each malformed form of docs/formats.md, "Run record".
TEST(RunRecord, ReaderRefusesMissingHeaderBadRowsAndRepeatedKeys) {
  const auto ok = KeyValueRecord::parse("# c\nkey\tvalue\ncell\tx\nseed\t1\n", "r.tsv");
  EXPECT_EQ(ok.need("cell"), "x");
  EXPECT_EQ(ok.need("seed"), "1");
  EXPECT_FALSE(ok.get("arc"));
  try {
    ok.need("arc");
    ADD_FAILURE();
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("r.tsv: no key 'arc'"), std::string::npos) << e.what();
  }
  const std::pair<const char*, const char*> bad[] = {
      {"cell\tx\n", "r.tsv:1: the header row"},
      {"# only comments\n", "r.tsv: the header row"},
      {"key\tvalue\ncell\tx\ty\n", "r.tsv:2: a row of other than two fields"},
      {"key\tvalue\ncell\n", "r.tsv:2: a row of other than two fields"},
      {"key\tvalue\ncell\tx\n\n", "r.tsv:3: a row of other than two fields"},
      {"key\tvalue\ncell\tx\ncell\ty\n", "r.tsv:3: key 'cell' given twice"},
      {"key\tvalue\n\tx\n", "r.tsv:2: a row without a key"}};
  for (const auto& [text, msg] : bad) {
    try {
      KeyValueRecord::parse(text, "r.tsv");
      ADD_FAILURE() << "parsed: " << text;
    } catch (const Error& e) {
      EXPECT_NE(std::string(e.what()).find(msg), std::string::npos) << e.what();
    }
  }
  KeyValueRecord r;
  EXPECT_THROW(r.set("a\tb", "x"), Error);
  EXPECT_THROW(r.set("a", "x\ty"), Error);
  r.set("a", "1");
  r.set("a", "2");  // replaced in place, given once
  EXPECT_EQ(KeyValueRecord::parse(r.text({"c"}), "t").rows().size(), 1u);
}

// Output levels at the run's first and last point give the sense; a copy without an edge, or
// copies that disagree, are errors.
TEST(ObservedSense, FromOutputLevelsOfBothInputEdges) {
  const double vdd = 1.8;
  const auto pos = bench::observeSense("A>X", {{"a0f0_0", 1.8, 0.02}, {"a0r0_0", 0.0, 1.79}, {"a0r1_1", 0.001, 1.7}, {"a0f1_1", 1.79, 0.1}}, vdd);
  EXPECT_EQ(pos.sense, "positive_unate");
  EXPECT_EQ(pos.evidence, "A>X input rise: output 0.0000 V -> 1.7900 V; input fall: output 1.8000 V -> 0.0200 V");
  EXPECT_NE(pos.copies.find("4 of 4 pilot copies (2 input rise, 2 input fall) show positive_unate"), std::string::npos) << pos.copies;
  const auto neg = bench::observeSense("A>Y", {{"a0r0_0", 1.8, 0.0}, {"a0f0_0", 0.0, 1.8}}, vdd);
  EXPECT_EQ(neg.sense, "negative_unate");
  EXPECT_EQ(neg.evidence, "A>Y input rise: output 1.8000 V -> 0.0000 V; input fall: output 0.0000 V -> 1.8000 V");
  EXPECT_THROW(bench::observeSense("A>X", {{"a0r0_0", 0.0, 1.8}, {"a0f0_0", 0.0, 1.8}}, vdd), Error);   // disagree
  EXPECT_THROW(bench::observeSense("A>X", {{"a0r0_0", 0.0, 0.5}, {"a0f0_0", 1.8, 0.0}}, vdd), Error);   // no edge
  EXPECT_THROW(bench::observeSense("A>X", {{"a0r0_0", 0.0, 1.8}}, vdd), Error);                      // one edge only
  EXPECT_THROW(bench::observeSense("A>X", {}, vdd), Error);
}

// Paths written into files: $PDK_ROOT/..., <run folder>/..., relative to the repository, or a
// file name; never the machine's own.
TEST(PortablePaths, KnownRootsAndOtherPaths) {
  const char* pdk = std::getenv("PDK_ROOT");
  ASSERT_TRUE(pdk && *pdk) << "$PDK_ROOT is not set";
  const std::string p(pdk);
  EXPECT_EQ(portablePath(p + "/sky130A/libs.tech/combined/sky130.lib.spice"), "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice");
  EXPECT_EQ(portablePath("/made/up/run/x.lib", "/made/up/run"), "<run folder>/x.lib");
  EXPECT_EQ(portablePath(repositoryRoot() + "/results/a.lib"), "results/a.lib");
  EXPECT_EQ(portablePath("/made/up/elsewhere/b.lib"), "b.lib");
  EXPECT_EQ(portableText("gbw run --run-dir /made/up/run --out=/made/up/run/o.lib --report " + repositoryRoot() + "/r.tsv",
                         "/made/up/run"),
            "gbw run --run-dir <run folder> --out=<run folder>/o.lib --report r.tsv");
  EXPECT_EQ(portableText("cannot read " + p + "/sky130A/x.lib: no such file"), "cannot read $PDK_ROOT/sky130A/x.lib: no such file");
  // A ratio or a word with a slash inside is left alone.
  EXPECT_EQ(portableText("step 1.5/1e-4 and a/b"), "step 1.5/1e-4 and a/b");
}

// prepare() writes the record's settings before anything is simulated; a resume with the same
// settings proceeds and leaves the record as it was; each changed setting is refused, naming it
// and both values, and leaves the folder's sample set untouched.
TEST(Resume, SameSettingsProceedAnyChangedSettingIsRefusedNamingIt) {
  const std::string dir = gbw::testing::freshDir("resume");
  bench::Options o = or4Options(dir, 3);
  const bench::Prepared pr = bench::prepare(o);
  const std::string rec_path = dir + "/run.tsv";
  const KeyValueRecord rec = KeyValueRecord::read(rec_path);
  // Every key of docs/formats.md, "Run record", that is known before the pilot, in its form.
  EXPECT_EQ(rec.need("cell"), "sky130_fd_sc_hd__or4_2");
  EXPECT_EQ(rec.need("library"), "hd");
  EXPECT_EQ(rec.need("corner"), "tt");
  EXPECT_EQ(rec.need("arcs"), "A>X B>X C>X D>X");
  EXPECT_EQ(rec.need("samples"), "3");
  EXPECT_EQ(rec.need("seed"), "20261217");
  EXPECT_EQ(rec.need("sample_set"), fileHash(dir + "/samples.tsv"));
  EXPECT_EQ(rec.need("netlist"), "sky130_fd_sc_hd__or4_2.sp");
  EXPECT_EQ(rec.need("netlist_hash"), fileHash(dir + "/sky130_fd_sc_hd__or4_2.sp"));
  // Every arc's own keys: its copies' prefix, side inputs, shipped sense and type, grids.
  EXPECT_EQ(rec.need("side_inputs:A>X"), "B=0 C=0 D=0");
  EXPECT_EQ(rec.need("side_inputs:B>X"), "A=0 C=0 D=0");
  EXPECT_EQ(rec.need("side_inputs:C>X"), "A=0 B=0 D=0");
  EXPECT_EQ(rec.need("side_inputs:D>X"), "A=0 B=0 C=0");
  for (const auto& [arc, prefix] : {std::pair<const char*, const char*>{"A>X", "a0"}, {"B>X", "a1"}, {"C>X", "a2"}, {"D>X", "a3"}}) {
    EXPECT_EQ(rec.need(std::string("copies:") + arc), prefix);
    EXPECT_EQ(rec.need(std::string("shipped_timing_sense:") + arc), "positive_unate");
    EXPECT_EQ(rec.need(std::string("timing_type:") + arc), "combinational");
    EXPECT_EQ(rec.need(std::string("slews_ns:") + arc), "0.01,0.0230506,0.0531329,0.122474,0.282311,0.650743,1.5");
    EXPECT_EQ(rec.need(std::string("loads_pf:") + arc), "5e-4,0.00146035,0.00426522,0.0124574,0.0363842,0.106267,0.310374");
  }
  EXPECT_FALSE(rec.get("arc"));
  EXPECT_FALSE(rec.get("side_inputs"));
  // Each arc's single deck (the pilot's) in its own folder.
  for (int k = 0; k < 4; ++k) EXPECT_TRUE(std::filesystem::exists(dir + "/pilot/a" + std::to_string(k) + "/deck.sp")) << k;
  EXPECT_EQ(pr.arcs.size(), 4u);
  EXPECT_EQ(rec.need("pilot_tmax_ps"), "4");
  EXPECT_EQ(rec.need("pilot_reltol"), "1e-4");
  EXPECT_EQ(rec.need("template_hash"), textHash(decks::arcDeckTemplate()));
  EXPECT_EQ(rec.need("model_lib"), "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice");
  // No machine path in the record.
  const std::string text = readAll(rec_path);
  EXPECT_EQ(text.find(std::getenv("PDK_ROOT") + std::string("/")), std::string::npos) << text;
  EXPECT_EQ(text.find(dir), std::string::npos) << text;

  // The same settings again: proceeds; the record and the sample set are as they were.
  const std::string samples_before = readAll(dir + "/samples.tsv");
  EXPECT_NO_THROW(bench::prepare(o));
  EXPECT_EQ(readAll(rec_path), text);
  EXPECT_EQ(readAll(dir + "/samples.tsv"), samples_before);

  // Each setting changed alone is refused, naming it and both values.
  bench::Options c = o;
  c.seed = 5;
  expectRefused(c, "seed", "20261217", "5");
  c = o;
  c.samples = 4;
  expectRefused(c, "samples", "3", "4");
  c = o;
  c.pilot_steps.reltol = 1e-5;
  expectRefused(c, "pilot_reltol", "1e-4", "1e-5");
  c = o;
  c.pilot_steps.tmax_ps = 2;
  expectRefused(c, "pilot_tmax_ps", "4", "2");
  c = o;
  c.max_groups = 10;
  expectRefused(c, "max_groups", "32", "10");
  // The arcs are settings too: one arc of the four is refused in a folder of all four.
  c = o;
  c.related_pin = "A";
  expectRefused(c, "arcs", "A>X B>X C>X D>X", "A>X");
  c = o;
  c.rules = {{"MMN0", 1.5}};
  expectRefused(c, "netlist_rules", "none", "device MMN0 width_scale 1.5");
  try {
    bench::prepare(c);
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("netlist_hash: '"), std::string::npos) << e.what();
  }
  // A recorded setting edited in the record (here the template's hash) is a difference too.
  {
    std::string edited = text;
    const std::string th = rec.need("template_hash");
    edited.replace(edited.find(th), th.size(), "fnv1a64:0000000000000000");
    writeAll(rec_path, edited);
    expectRefused(o, "template_hash", "fnv1a64:0000000000000000", th);
    writeAll(rec_path, text);
  }
  // None of the refusals touched the folder's sample set or record.
  EXPECT_EQ(readAll(dir + "/samples.tsv"), samples_before);
  EXPECT_EQ(readAll(rec_path), text);
  EXPECT_FALSE(std::filesystem::exists(dir + "/samples.tsv.new"));
  EXPECT_NO_THROW(bench::prepare(o));
}

// The plan a run folder made (groups.tsv) is recorded by its hash; a changed groups.tsv is
// refused on resume.
TEST(Resume, ChangedGroupsFileIsRefused) {
  const std::string dir = gbw::testing::freshDir("resume_groups");
  bench::Options o = or4Options(dir, 2);
  bench::prepare(o);
  writeAll(dir + "/groups.tsv", "group\ttmax_ps\n0\t1.5\n");
  KeyValueRecord rec = KeyValueRecord::read(dir + "/run.tsv");
  rec.set("groups_hash", fileHash(dir + "/groups.tsv"));
  rec.write(dir + "/run.tsv", {"test"});
  EXPECT_NO_THROW(bench::prepare(o));
  writeAll(dir + "/groups.tsv", "group\ttmax_ps\n0\t3\n");
  try {
    bench::prepare(o);
    ADD_FAILURE() << "a changed groups.tsv was not refused";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("groups.tsv changed since the run record was written"), std::string::npos) << e.what();
  }
}

// A run folder without a record (made before records existed) is resumed only on identical
// inputs; its record is then written. Another seed there is refused by the sample set.
TEST(Resume, FolderWithoutARecordResumesOnlyOnIdenticalInputs) {
  const std::string dir = gbw::testing::freshDir("resume_old");
  bench::Options o = or4Options(dir, 2);
  bench::prepare(o);
  std::filesystem::remove(dir + "/run.tsv");
  EXPECT_NO_THROW(bench::prepare(o));
  EXPECT_TRUE(std::filesystem::exists(dir + "/run.tsv"));
  std::filesystem::remove(dir + "/run.tsv");
  bench::Options c = o;
  c.seed = 7;
  try {
    bench::prepare(c);
    ADD_FAILURE() << "another seed in a folder without a record was not refused";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("holds another sample set (seed 20261217, 2 samples; this run: seed 7, 2 samples)"),
              std::string::npos)
        << e.what();
  }
  // A deck changed in such a folder is refused too (writeDeckJob compares deck.sp).
  {
    std::string deck = readAll(dir + "/pilot/a2/deck.sp");
    writeAll(dir + "/pilot/a2/deck.sp", deck + "* edited\n");
    try {
      bench::prepare(o);
      ADD_FAILURE() << "an edited deck was not refused";
    } catch (const Error& e) {
      EXPECT_NE(std::string(e.what()).find("holds another deck"), std::string::npos) << e.what();
    }
  }
}
