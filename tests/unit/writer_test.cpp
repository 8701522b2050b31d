#include "elspread/spice/writer.hpp"

#include <gtest/gtest.h>

#include <fstream>
#include <regex>
#include <set>

using namespace elspread;

namespace {

Line two_sections()
{
    return parse_line_text(".line two near=a far=b\n"
                           ".segment s1 sections=1 r=2 c=3p l=5n bound=10%\n"
                           ".segment s2 sections=1 r=7 c=11p l=13n bound=10%\n"
                           ".end\n",
                           "two.line");
}

const char* parameters =
    "params: r1=2 r2=7 c1=3.0000000000000001e-12 c2=1.0999999999999999e-11 l1=5.0000000000000001e-09 "
    "l2=1.3000000000000001e-08";

std::set<std::string> parameter_names(const std::string& text)
{
    std::smatch match;
    std::regex subckt(R"(\.subckt \S+ near far params:((?: [a-z]+[0-9]+=\S+)+))");
    if (!std::regex_search(text, match, subckt)) return {};
    std::set<std::string> names;
    std::regex name(R"( ([a-z]+[0-9]+)=)");
    std::string list = match[1];
    for (auto it = std::sregex_iterator(list.begin(), list.end(), name); it != std::sregex_iterator(); ++it)
        names.insert((*it)[1]);
    return names;
}

}

TEST(Writer, FullLadderOfTwoSections)
{
    std::string expected = std::string("* full ladder of line two, written by elspread netlist from two.line\n"
                                       ".subckt two_full near far ") +
                           parameters +
                           "\n"
                           "R1 near m1 {r1}\n"
                           "L1 m1 n1 {l1}\n"
                           "C1 n1 0 {c1}\n"
                           "R2 n1 m2 {r2}\n"
                           "L2 m2 far {l2}\n"
                           "C2 far 0 {c2}\n"
                           ".ends two_full\n";
    EXPECT_EQ(write_full_ladder(two_sections()), expected);
}

TEST(Writer, RcLadderHasNoInductorsOrInductanceParameters)
{
    Line line = parse_line_text(".line rc near=a far=b\n.segment s1 sections=2 r=10 c=1f\n.end\n", "rc.line");
    std::string text = write_full_ladder(line);
    EXPECT_EQ(text.find("\nL"), std::string::npos);
    EXPECT_NE(text.find("R1 near n1 {r1}\nC1 n1 0 {c1}\nR2 n1 far {r1}\nC2 far 0 {c1}\n"), std::string::npos);
    EXPECT_EQ(parameter_names(text), (std::set<std::string>{"r1", "c1"}));
}

TEST(Writer, ReducedModelOfTwoSections)
{
    // order 4 spans the whole state, so the split basis is the state itself up to signs. Branch state 3 is
    // section 1's current taken from far to near, so its source is v(x1) - v(near) through w0 = -v(near),
    // and the near port draws -i3 through j0; branch state 4 is section 2's current, fed by
    // w1 + w2 = v(x1) - v(far), and node x1 draws i3 + i4
    Line line = two_sections();
    AffineSystem system = build_system(line);
    KrylovBasis basis = block_arnoldi(system, Parameters::mean_of(line), {2e9}, 4);
    ReducedModel model = reduce_split(system, basis);
    std::string expected = std::string("* reduced model of line two, written by elspread reduce from two.line\n"
                                       "* test\n"
                                       ".subckt two_reduced near far ") +
                           parameters +
                           "\n"
                           "Rw0 w0 0 1\n"
                           "Gw0_0 0 w0 near 0 -1\n"
                           "Rj0 j0 0 1\n"
                           "Fj0_0 0 j0 V3 1\n"
                           "Rw1 w1 0 1\n"
                           "Gw1_0 0 w1 x1 0 1\n"
                           "Rj1 j1 0 1\n"
                           "Fj1_0 0 j1 V4 1\n"
                           "Rw2 w2 0 1\n"
                           "Gw2_0 0 w2 far 0 -1\n"
                           "Rj2 j2 0 1\n"
                           "Fj2_0 0 j2 V4 1\n"
                           "C1 x1 0 {c1}\n"
                           "C2 far 0 {c2}\n"
                           "Ru3 u3 0 1\n"
                           "G3_1 0 u3 x1 0 1\n"
                           "G3_w0 0 u3 w0 0 1\n"
                           "E3 e3 0 u3 0 1\n"
                           "R3 e3 m3 {r1}\n"
                           "L3 m3 s3 {l1}\n"
                           "V3 s3 0 0\n"
                           "Ru4 u4 0 1\n"
                           "G4_w1 0 u4 w1 0 1\n"
                           "G4_w2 0 u4 w2 0 1\n"
                           "E4 e4 0 u4 0 1\n"
                           "R4 e4 m4 {r2}\n"
                           "L4 m4 s4 {l2}\n"
                           "V4 s4 0 0\n"
                           "G0_j0 near 0 j0 0 -1\n"
                           "F1_3 x1 0 V3 1\n"
                           "G1_j1 x1 0 j1 0 1\n"
                           "G2_j2 far 0 j2 0 -1\n"
                           ".ends two_reduced\n";
    EXPECT_EQ(write_reduced_model(line, model, "test"), expected);
}

TEST(Writer, SegmentParametersKeepTheirNamesInBothFiles)
{
    Line line = read_line_file(std::string(ELSPREAD_SOURCE_DIR) + "/tests/cases/rlc_far_spread.line");
    AffineSystem system = build_system(line);
    KrylovBasis basis = block_arnoldi(system, Parameters::mean_of(line), {default_expansion_point(line, 0, 0).s0}, 6);
    ReducedModel model = reduce_split(system, basis);
    std::string full = write_full_ladder(line);
    std::string reduced = write_reduced_model(line, model, "test");
    std::set<std::string> expected;
    for (const char* kind : {"r", "c", "l"})
        for (int i = 1; i <= 5; ++i) expected.insert(kind + std::to_string(i));
    EXPECT_EQ(parameter_names(full), expected);
    EXPECT_EQ(parameter_names(reduced), expected);

    // the far segment's parameters sit on the far segment's elements in both files
    EXPECT_NE(full.find("C100 far 0 {c5}"), std::string::npos);
    EXPECT_NE(reduced.find(" far 0 {c5}\n"), std::string::npos);
    for (const Block& block : model.blocks) {
        if (block.kind != BlockKind::segment_branches || block.count == 0) continue;
        std::string index = std::to_string(block.first);
        std::string segment = std::to_string(block.segment + 1);
        EXPECT_NE(reduced.find("R" + index + " e" + index + " m" + index + " {r" + segment + "}"), std::string::npos);
        EXPECT_NE(reduced.find("L" + index + " m" + index + " s" + index + " {l" + segment + "}"), std::string::npos);
    }
}

TEST(Writer, StructureCheckRefusesAMixedBlock)
{
    Line line = two_sections();
    AffineSystem system = build_system(line);
    KrylovBasis basis = block_arnoldi(system, Parameters::mean_of(line), {2e9}, 4);
    ReducedModel model = reduce_split(system, basis);
    EXPECT_NO_THROW(check_structure(model));
    model.node_c[0].coeffRef(1, 1) = 1.0 + 2e-12;
    EXPECT_THROW(check_structure(model), std::runtime_error);
    EXPECT_THROW(check_structure(reduce_unsplit(system, basis)), std::invalid_argument);
}

TEST(Writer, FailedWriteLeavesNoFile)
{
    EXPECT_THROW(write_file("/nonexistent_folder/model.sp", "text"), std::runtime_error);
    std::string path = testing::TempDir() + "/written.sp";
    write_file(path, "* text\n");
    std::ifstream input(path);
    std::string line;
    std::getline(input, line);
    EXPECT_EQ(line, "* text");
    std::ifstream partial(path + ".partial");
    EXPECT_FALSE(partial.good());
}
