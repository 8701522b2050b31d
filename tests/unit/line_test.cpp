#include "elspread/reduction/line.hpp"

#include <gtest/gtest.h>

#include <string>

namespace elspread {
namespace {

const std::string example =
    "* paper single bus, example 1\n"
    ".line bus1 near=in far=out\n"
    ".segment s1 sections=100 r=0.027 c=1p l=1n r_sigma=0.0081 c_sigma=0.3p l_sigma=0.3n\n"
    ".segment s2 sections=100 r=0.027 c=1p l=1n bound=15%\n"
    ".end\n";

const std::string unequal =
    ".line bus near=in far=out\n"
    ".segment s1 sections=10 r=2 c=1p l=1n\n"
    ".segment s2 sections=30 r=5 c=3p l=2n\n"
    ".end\n";

// the RC segment s1 sits on line 4, so a card added after it sits on line 5
const std::string head =
    "* reader test\n"
    ".line bus near=in far=out\n"
    "\n"
    ".segment s1 sections=10 r=2 c=1p\n";

std::string with_segment(const std::string& words)
{
    return head + ".segment " + words + "\n.end\n";
}

void expect_refused(const std::string& text, int line_number, const std::string& reason)
{
    const std::string prefix = "bus.line:" + std::to_string(line_number) + ": ";
    try {
        parse_line_text(text, "bus.line");
        ADD_FAILURE() << "accepted, expected '" << prefix << reason << "'";
    } catch (const InputError& error) {
        const std::string message = error.what();
        EXPECT_EQ(message.compare(0, prefix.size(), prefix), 0) << message;
        EXPECT_NE(message.find(reason), std::string::npos) << message;
    }
}

void expect_refused_at(const Line& line, double celsius, int line_number, const std::string& reason)
{
    const std::string prefix = line.file + ":" + std::to_string(line_number) + ": ";
    try {
        at_temperature(line, celsius);
        ADD_FAILURE() << "accepted " << celsius << " C, expected '" << prefix << reason << "'";
    } catch (const InputError& error) {
        const std::string message = error.what();
        EXPECT_EQ(message.compare(0, prefix.size(), prefix), 0) << message;
        EXPECT_NE(message.find(reason), std::string::npos) << message;
    }
}

Segment only_segment(const std::string& words)
{
    Line line = parse_line_text(".line bus near=in far=out\n.segment " + words + "\n.end\n", "bus.line");
    EXPECT_EQ(line.segments.size(), 1u);
    return line.segments.front();
}

TEST(LineReader, ReadsArchitectureExample)
{
    Line line = parse_line_text(example, "example.line");
    EXPECT_EQ(line.name, "bus1");
    EXPECT_EQ(line.near_port, "in");
    EXPECT_EQ(line.far_port, "out");
    EXPECT_EQ(line.file, "example.line");
    ASSERT_EQ(line.segments.size(), 2u);
    EXPECT_TRUE(line.is_rlc());

    const Segment& first = line.segments[0];
    EXPECT_EQ(first.name, "s1");
    EXPECT_EQ(first.line_number, 3);
    EXPECT_EQ(first.sections, 100);
    EXPECT_NEAR(first.r, 0.027, 1e-15);
    EXPECT_NEAR(first.c, 1e-12, 1e-24);
    EXPECT_NEAR(first.l, 1e-9, 1e-21);
    ASSERT_TRUE(first.r_sigma && first.c_sigma && first.l_sigma);
    EXPECT_NEAR(*first.r_sigma, 0.0081, 1e-15);
    EXPECT_NEAR(*first.c_sigma, 0.3e-12, 1e-24);
    EXPECT_NEAR(*first.l_sigma, 0.3e-9, 1e-21);
    EXPECT_FALSE(first.r_low || first.r_high || first.c_low || first.c_high || first.l_low || first.l_high);
    EXPECT_FALSE(first.tnom || first.tc1 || first.tc2);

    const Segment& second = line.segments[1];
    EXPECT_EQ(second.name, "s2");
    EXPECT_EQ(second.line_number, 4);
    EXPECT_FALSE(second.r_sigma || second.c_sigma || second.l_sigma);
    ASSERT_TRUE(second.r_low && second.c_low && second.l_low && second.r_high && second.c_high && second.l_high);
    for (double bound : {*second.r_low, *second.r_high, *second.c_low, *second.c_high, *second.l_low, *second.l_high})
        EXPECT_NEAR(bound, 0.15, 1e-15);
}

TEST(LineReader, ReadsCommentsBlankLinesCrlfAndContinuations)
{
    Line line = parse_line_text(
        "* every layout at once\r\n"
        "\r\n"
        "   * indented comment\r\n"
        ".line bus near=in far=out\r\n"
        ".segment s1 sections=10\r\n"
        "* comment inside a card\r\n"
        "+ r=2 c=1p\r\n"
        "+l=1n\r\n"
        ".end\r\n",
        "bus.line");
    EXPECT_EQ(line.far_port, "out");
    ASSERT_EQ(line.segments.size(), 1u);
    const Segment& segment = line.segments.front();
    EXPECT_EQ(segment.line_number, 5);
    EXPECT_EQ(segment.sections, 10);
    EXPECT_NEAR(segment.r, 2.0, 1e-15);
    EXPECT_NEAR(segment.c, 1e-12, 1e-24);
    EXPECT_NEAR(segment.l, 1e-9, 1e-21);
}

TEST(LineReader, ReadsCardsAndKeysInAnyCase)
{
    Line line = parse_line_text(".LINE bus NEAR=in FAR=out\n.Segment s1 SECTIONS=4 R=2 C=1p\n.END\n", "bus.line");
    ASSERT_EQ(line.segments.size(), 1u);
    EXPECT_EQ(line.segments.front().sections, 4);
    EXPECT_NEAR(line.segments.front().r, 2.0, 1e-15);
}

TEST(LineReader, RcLineIsNotRlc)
{
    Line line = parse_line_text(head + ".end\n", "bus.line");
    EXPECT_FALSE(line.is_rlc());
    EXPECT_NEAR(line.segments.front().l, 0.0, 1e-30);
    EXPECT_NEAR(line.total_l(), 0.0, 1e-30);
}

TEST(LineReader, ReadsFileFromDisk)
{
    const std::string path = std::string(ELSPREAD_SOURCE_DIR) + "/tests/cases/paper_bus.line";
    Line line = read_line_file(path);
    EXPECT_EQ(line.file, path);
    EXPECT_EQ(line.segments.size(), 10u);
    EXPECT_EQ(line.total_sections(), 1000);
}

TEST(LineReader, NamesFileOfGarbledDiskInput)
{
    const std::string path = std::string(ELSPREAD_SOURCE_DIR) + "/tests/cases/garbled/unknown_key.line";
    try {
        read_line_file(path);
        ADD_FAILURE() << "accepted " << path;
    } catch (const InputError& error) {
        EXPECT_EQ(std::string(error.what()).rfind(path + ":2: ", 0), 0u) << error.what();
    }
}

TEST(LineReader, RefusesMissingFile)
{
    const std::string path = std::string(ELSPREAD_SOURCE_DIR) + "/tests/cases/does_not_exist.line";
    try {
        read_line_file(path);
        ADD_FAILURE() << "opened " << path;
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find(path), std::string::npos) << error.what();
    }
}

TEST(LineReader, RefusesUnknownCard)
{
    expect_refused(head + ".wire w1 in out\n.end\n", 5, "unknown card '.wire'");
}

TEST(LineReader, RefusesUnknownSegmentKey)
{
    expect_refused(with_segment("s2 sections=10 r=2 c=1p colour=red"), 5, "unknown key 'colour'");
}

TEST(LineReader, RefusesUnknownLineKey)
{
    expect_refused("* reader test\n.line bus near=in far=out width=2\n", 2, "unknown key 'width'");
}

TEST(LineReader, RefusesKeyWithoutValue)
{
    expect_refused(with_segment("s2 sections=10 r= c=1p"), 5, "key 'r' has no value");
}

TEST(LineReader, RefusesKeyGivenTwice)
{
    expect_refused(with_segment("s2 sections=10 r=2 c=1p R=3"), 5, "key 'r' given twice");
}

TEST(LineReader, RefusesValueThatIsNoNumber)
{
    expect_refused(with_segment("s2 sections=10 r=2 c=1pF"), 5, "key 'c' has no number");
}

TEST(LineReader, RefusesMissingRequiredKeys)
{
    expect_refused(with_segment("s2 r=2 c=1p"), 5, "lacks 'sections'");
    expect_refused(with_segment("s2 sections=10 c=1p"), 5, "lacks 'r'");
    expect_refused(with_segment("s2 sections=10 r=2"), 5, "lacks 'c'");
}

TEST(LineReader, RefusesZeroOrNegativeR)
{
    expect_refused(with_segment("s2 sections=10 r=0 c=1p"), 5, "r must be positive");
    expect_refused(with_segment("s2 sections=10 r=-2 c=1p"), 5, "r must be positive");
}

TEST(LineReader, RefusesZeroOrNegativeC)
{
    expect_refused(with_segment("s2 sections=10 r=2 c=0"), 5, "c must be positive");
    expect_refused(with_segment("s2 sections=10 r=2 c=-1p"), 5, "c must be positive");
}

TEST(LineReader, RefusesNegativeL)
{
    expect_refused(with_segment("s2 sections=10 r=2 c=1p l=-1n"), 5, "l must not be negative");
}

TEST(LineReader, RefusesRlcSegmentOnRcLine)
{
    expect_refused(with_segment("s2 sections=10 r=2 c=1p l=1n"), 5, "RC and RLC segments mixed");
}

TEST(LineReader, RefusesRcSegmentOnRlcLine)
{
    expect_refused(
        ".line bus near=in far=out\n.segment s1 sections=10 r=2 c=1p l=1n\n.segment s2 sections=10 r=2 c=1p\n.end\n",
        3, "RC and RLC segments mixed");
}

TEST(LineReader, RefusesZeroSections)
{
    expect_refused(with_segment("s2 sections=0 r=2 c=1p"), 5, "sections must be at least 1");
}

TEST(LineReader, RefusesFractionalSections)
{
    expect_refused(with_segment("s2 sections=2.5 r=2 c=1p"), 5, "sections must be a whole number");
}

TEST(LineReader, SectionLimitIsTenMillion)
{
    EXPECT_EQ(only_segment("s1 sections=1 r=2 c=1p").sections, 1);
    EXPECT_EQ(only_segment("s1 sections=10meg r=2 c=1p").sections, 10000000);
    expect_refused(with_segment("s2 sections=10000001 r=2 c=1p"), 5, "sections above 1e7");
}

TEST(LineReader, RefusesNegativeSigma)
{
    expect_refused(with_segment("s2 sections=10 r=2 c=1p r_sigma=-0.1"), 5, "r_sigma must not be negative");
    expect_refused(with_segment("s2 sections=10 r=2 c=1p c_sigma=-0.1p"), 5, "c_sigma must not be negative");
}

TEST(LineReader, RefusesLSigmaWithoutInductance)
{
    expect_refused(with_segment("s2 sections=10 r=2 c=1p l_sigma=0.1n"), 5, "l_sigma on a segment without inductance");
}

TEST(LineReader, RefusesLBoundWithoutInductance)
{
    expect_refused(with_segment("s2 sections=10 r=2 c=1p l_bound=10%"), 5, "l_bound on a segment without inductance");
}

TEST(LineReader, RefusesBoundThatIsNotPositive)
{
    expect_refused(with_segment("s2 sections=10 r=2 c=1p bound=0%"), 5, "must be positive");
    expect_refused(with_segment("s2 sections=10 r=2 c=1p bound=-5%"), 5, "must be positive");
    expect_refused(with_segment("s2 sections=10 r=2 c=1p r_bound=0%"), 5, "must be positive");
}

TEST(LineReader, RefusesBoundOfWholePercentOrMore)
{
    expect_refused(with_segment("s2 sections=10 r=2 c=1p bound=100%"), 5, "must be below 100%");
    expect_refused(with_segment("s2 sections=10 r=2 c=1p c_bound=150%"), 5, "must be below 100%");
}

TEST(LineReader, AcceptsBoundJustInsideLimits)
{
    EXPECT_NEAR(*only_segment("s1 sections=10 r=2 c=1p bound=99.9%").r_low, 0.999, 1e-15);
    EXPECT_NEAR(*only_segment("s1 sections=10 r=2 c=1p bound=0.1%").c_high, 0.001, 1e-15);
}

TEST(LineReader, RefusesBoundWithoutPercentSign)
{
    expect_refused(with_segment("s2 sections=10 r=2 c=1p bound=0.15"), 5, "needs a percentage");
}

TEST(LineReader, RefusesBoundWithPerParameterBound)
{
    expect_refused(with_segment("s2 sections=10 r=2 c=1p bound=15% r_bound=10%"), 5, "bound and a per-parameter bound");
}

TEST(LineReader, ReadsUnequalBounds)
{
    Segment segment = only_segment("s1 sections=10 r=2 c=1p l=1n r_low=24.3152% r_high=34.5054% c_low=7% c_high=4.9% "
                                   "l_low=1% l_high=2%");
    ASSERT_TRUE(segment.r_low && segment.r_high && segment.c_low && segment.c_high && segment.l_low && segment.l_high);
    EXPECT_NEAR(*segment.r_low, 0.243152, 1e-15);
    EXPECT_NEAR(*segment.r_high, 0.345054, 1e-15);
    EXPECT_NEAR(*segment.c_low, 0.07, 1e-15);
    EXPECT_NEAR(*segment.c_high, 0.049, 1e-15);
    EXPECT_NEAR(*segment.l_low, 0.01, 1e-15);
    EXPECT_NEAR(*segment.l_high, 0.02, 1e-15);
}

TEST(LineReader, RefusesLowerBoundWithoutUpper)
{
    expect_refused(with_segment("s2 sections=10 r=2 c=1p r_low=10%"), 5, "r_low without r_high");
    expect_refused(with_segment("s2 sections=10 r=2 c=1p c_high=10%"), 5, "c_high without c_low");
}

TEST(LineReader, RefusesSymmetricAndUnequalBoundOnOneParameter)
{
    expect_refused(with_segment("s2 sections=10 r=2 c=1p bound=15% r_low=10% r_high=20%"), 5,
                   "bound and r_low/r_high on one parameter");
    expect_refused(with_segment("s2 sections=10 r=2 c=1p c_bound=15% c_low=10% c_high=20%"), 5,
                   "c_bound and c_low/c_high on one parameter");
}

TEST(LineReader, AcceptsSymmetricAndUnequalBoundsOnOtherParameters)
{
    Segment segment = only_segment("s1 sections=10 r=2 c=1p r_bound=15% c_low=10% c_high=20%");
    EXPECT_NEAR(*segment.r_low, 0.15, 1e-15);
    EXPECT_NEAR(*segment.r_high, 0.15, 1e-15);
    EXPECT_NEAR(*segment.c_low, 0.10, 1e-15);
    EXPECT_NEAR(*segment.c_high, 0.20, 1e-15);
}

TEST(LineReader, RefusesUnequalLBoundWithoutInductance)
{
    expect_refused(with_segment("s2 sections=10 r=2 c=1p l_low=10% l_high=20%"), 5, "l_low on a segment without inductance");
    expect_refused(with_segment("s2 sections=10 r=2 c=1p l_high=20%"), 5, "l_high on a segment without inductance");
}

TEST(LineReader, LowerBoundStaysBelowWholePercent)
{
    EXPECT_NEAR(*only_segment("s1 sections=10 r=2 c=1p r_low=99.9999% r_high=5%").r_low, 0.999999, 1e-15);
    expect_refused(with_segment("s2 sections=10 r=2 c=1p r_low=100% r_high=5%"), 5, "bound 'r_low' must be below 100%");
    EXPECT_NEAR(*only_segment("s1 sections=10 r=2 c=1p c_low=0.0001% c_high=5%").c_low, 1e-6, 1e-18);
    expect_refused(with_segment("s2 sections=10 r=2 c=1p c_low=0% c_high=5%"), 5, "bound 'c_low' must be positive");
}

// an upper bound only raises the parameter, so it has no limit of 100%
TEST(LineReader, UpperBoundNeedsOnlyToBePositive)
{
    EXPECT_NEAR(*only_segment("s1 sections=10 r=2 c=1p r_low=5% r_high=0.0001%").r_high, 1e-6, 1e-18);
    EXPECT_NEAR(*only_segment("s1 sections=10 r=2 c=1p r_low=5% r_high=150%").r_high, 1.5, 1e-15);
    expect_refused(with_segment("s2 sections=10 r=2 c=1p r_low=5% r_high=0%"), 5, "bound 'r_high' must be positive");
    expect_refused(with_segment("s2 sections=10 r=2 c=1p r_low=5% r_high=-1%"), 5, "bound 'r_high' must be positive");
}

TEST(LineReader, RefusesTc1WithoutTnom)
{
    expect_refused(with_segment("s2 sections=10 r=2 c=1p tc1=4m"), 5, "without tnom");
}

TEST(LineReader, RefusesTnomWithoutTc1)
{
    expect_refused(with_segment("s2 sections=10 r=2 c=1p tnom=25"), 5, "tnom without tc1");
    expect_refused(with_segment("s2 sections=10 r=2 c=1p tnom=25 tc2=1u"), 5, "tnom without tc1");
}

TEST(LineReader, RefusesSegmentNamedTwice)
{
    expect_refused(with_segment("s1 sections=10 r=2 c=1p"), 5, "segment 's1' named twice");
}

TEST(LineReader, RefusesSegmentWithoutName)
{
    expect_refused(with_segment("sections=10 r=2 c=1p"), 5, ".segment needs a name");
}

TEST(LineReader, RefusesNearEqualToFar)
{
    expect_refused("* reader test\n.line bus near=in far=in\n.segment s1 sections=10 r=2 c=1p\n.end\n", 2,
                   "near and far name one node");
}

TEST(LineReader, RefusesLineWithoutPort)
{
    expect_refused("* reader test\n.line bus near=in\n.segment s1 sections=10 r=2 c=1p\n.end\n", 2, "lacks 'far'");
}

TEST(LineReader, RefusesMissingLineCard)
{
    expect_refused("* nothing but the end\n\n.end\n", 3, "no .line card");
}

TEST(LineReader, RefusesSegmentBeforeLine)
{
    expect_refused("* reader test\n.segment s1 sections=10 r=2 c=1p\n.line bus near=in far=out\n.end\n", 2,
                   ".segment before .line");
}

TEST(LineReader, RefusesSecondLineCard)
{
    expect_refused(head + ".line other near=a far=b\n.end\n", 5, "second .line card");
}

TEST(LineReader, RefusesLineWithoutSegments)
{
    expect_refused("* reader test\n.line bus near=in far=out\n\n.end\n", 4, "line has no segments");
}

// a missing .end is reported at the last card, not the last line of the file
TEST(LineReader, RefusesMissingEnd)
{
    expect_refused(head, 4, "no .end card");
}

TEST(LineReader, RefusesCardAfterEnd)
{
    expect_refused(head + ".end\n.segment s2 sections=10 r=2 c=1p\n", 6, "card after .end");
}

TEST(LineReader, RefusesWordsAfterEnd)
{
    expect_refused(head + ".end now\n", 5, "words after .end");
}

TEST(LineReader, RefusesContinuationWithoutCard)
{
    expect_refused("* reader test\n\n+ r=2 c=1p\n.line bus near=in far=out\n.end\n", 3,
                   "continuation line with no card before it");
}

TEST(LineReader, BoundSetsLBoundOnlyWithInductance)
{
    Segment rc = only_segment("s1 sections=10 r=2 c=1p bound=15%");
    ASSERT_TRUE(rc.r_low && rc.r_high && rc.c_low && rc.c_high);
    EXPECT_NEAR(*rc.r_low, 0.15, 1e-15);
    EXPECT_NEAR(*rc.c_high, 0.15, 1e-15);
    EXPECT_FALSE(rc.l_low || rc.l_high);

    Segment rlc = only_segment("s1 sections=10 r=2 c=1p l=1n bound=15%");
    ASSERT_TRUE(rlc.l_low && rlc.l_high);
    EXPECT_NEAR(*rlc.l_low, 0.15, 1e-15);
    EXPECT_NEAR(*rlc.l_high, 0.15, 1e-15);
}

TEST(LineTotals, SumsOverUnequalSegments)
{
    Line line = parse_line_text(unequal, "bus.line");
    EXPECT_EQ(line.total_sections(), 40);
    EXPECT_NEAR(line.total_r(), 10 * 2.0 + 30 * 5.0, 1e-12);
    EXPECT_NEAR(line.total_c(), 10 * 1e-12 + 30 * 3e-12, 1e-24);
    EXPECT_NEAR(line.total_l(), 10 * 1e-9 + 30 * 2e-9, 1e-21);
}

TEST(Parameters, MeanOfKeepsNearToFarOrder)
{
    Parameters parameters = Parameters::mean_of(parse_line_text(unequal, "bus.line"));
    ASSERT_EQ(parameters.segments(), 2);
    ASSERT_EQ(parameters.c.size(), 2u);
    ASSERT_EQ(parameters.l.size(), 2u);
    EXPECT_NEAR(parameters.r[0], 2.0, 1e-15);
    EXPECT_NEAR(parameters.r[1], 5.0, 1e-15);
    EXPECT_NEAR(parameters.c[0], 1e-12, 1e-24);
    EXPECT_NEAR(parameters.c[1], 3e-12, 1e-24);
    EXPECT_NEAR(parameters.l[0], 1e-9, 1e-21);
    EXPECT_NEAR(parameters.l[1], 2e-9, 1e-21);
}

const std::string spread =
    ".line bus near=in far=out\n"
    ".segment s1 sections=10 r=2 c=1p l=1n r_low=20% r_high=40% c_low=10% c_high=5% l_low=1% l_high=3%\n"
    ".segment s2 sections=30 r=5 c=3p l=2n bound=15%\n"
    ".end\n";

TEST(Parameters, LowCornerTakesLowerBounds)
{
    Parameters low = bound_corner(parse_line_text(spread, "bus.line"), [](int) { return -1.0; });
    EXPECT_NEAR(low.r[0], 2.0 * 0.80, 1e-15);
    EXPECT_NEAR(low.c[0], 1e-12 * 0.90, 1e-27);
    EXPECT_NEAR(low.l[0], 1e-9 * 0.99, 1e-24);
    EXPECT_NEAR(low.r[1], 5.0 * 0.85, 1e-15);
    EXPECT_NEAR(low.c[1], 3e-12 * 0.85, 1e-27);
    EXPECT_NEAR(low.l[1], 2e-9 * 0.85, 1e-24);
}

TEST(Parameters, HighCornerTakesUpperBounds)
{
    Parameters high = bound_corner(parse_line_text(spread, "bus.line"), [](int) { return 1.0; });
    EXPECT_NEAR(high.r[0], 2.0 * 1.40, 1e-15);
    EXPECT_NEAR(high.c[0], 1e-12 * 1.05, 1e-27);
    EXPECT_NEAR(high.l[0], 1e-9 * 1.03, 1e-24);
    EXPECT_NEAR(high.r[1], 5.0 * 1.15, 1e-14);
    EXPECT_NEAR(high.c[1], 3e-12 * 1.15, 1e-27);
    EXPECT_NEAR(high.l[1], 2e-9 * 1.15, 1e-24);
}

TEST(Parameters, MixedCornerTakesEachSegmentsOwnSide)
{
    Line line = parse_line_text(spread, "bus.line");
    Parameters first_high = bound_corner(line, [](int i) { return i == 0 ? 1.0 : -1.0; });
    EXPECT_NEAR(first_high.r[0], 2.0 * 1.40, 1e-15);
    EXPECT_NEAR(first_high.r[1], 5.0 * 0.85, 1e-15);
    Parameters first_low = bound_corner(line, [](int i) { return i == 0 ? -1.0 : 1.0; });
    EXPECT_NEAR(first_low.c[0], 1e-12 * 0.90, 1e-27);
    EXPECT_NEAR(first_low.c[1], 3e-12 * 1.15, 1e-27);
    Parameters halfway = bound_corner(line, [](int i) { return i == 0 ? -0.5 : 0.0; });
    EXPECT_NEAR(halfway.r[0], 2.0 * 0.90, 1e-15);
    EXPECT_NEAR(halfway.r[1], 5.0, 1e-15);
}

const std::string warm =
    ".line bus near=in far=out\n"
    ".segment s1 sections=10 r=2 c=1p l=1n r_sigma=0.2 c_sigma=0.1p l_sigma=0.1n bound=15% tnom=25 tc1=4m tc2=1u\n"
    ".end\n";

TEST(Temperature, MovesRAndRSigmaOnly)
{
    Line line = at_temperature(parse_line_text(warm, "bus.line"), 125.0);
    const Segment& segment = line.segments.front();
    const double factor = 1.0 + 0.4 + 0.01;
    EXPECT_NEAR(segment.r, 2.0 * factor, 1e-12);
    EXPECT_NEAR(*segment.r_sigma, 0.2 * factor, 1e-13);
    EXPECT_NEAR(segment.c, 1e-12, 1e-24);
    EXPECT_NEAR(segment.l, 1e-9, 1e-21);
    EXPECT_NEAR(*segment.c_sigma, 0.1e-12, 1e-24);
    EXPECT_NEAR(*segment.l_sigma, 0.1e-9, 1e-21);
    for (double bound : {*segment.r_low, *segment.r_high, *segment.c_low, *segment.c_high, *segment.l_low, *segment.l_high})
        EXPECT_NEAR(bound, 0.15, 1e-15);
}

TEST(Temperature, KeepsRAtNominal)
{
    Line line = at_temperature(parse_line_text(warm, "bus.line"), 25.0);
    EXPECT_NEAR(line.segments.front().r, 2.0, 1e-15);
    EXPECT_NEAR(*line.segments.front().r_sigma, 0.2, 1e-15);
}

TEST(Temperature, RefusesSegmentWithoutTnom)
{
    Line line = parse_line_text(
        ".line bus near=in far=out\n"
        ".segment s1 sections=10 r=2 c=1p tnom=25 tc1=4m\n"
        "* s2 has no temperature model\n"
        ".segment s2 sections=10 r=2 c=1p\n"
        ".end\n",
        "bus.line");
    for (double celsius : {-40.0, 25.0, 125.0})
        expect_refused_at(line, celsius, 4, "segment 's2' has no tnom");
}

// tc1 = -2^-7 and tnom = 0 put the zero of the factor exactly at 128 C
TEST(Temperature, FactorMustStayPositive)
{
    Line line = parse_line_text(
        ".line bus near=in far=out\n.segment s1 sections=10 r=2 c=1p tnom=0 tc1=-0.0078125\n.end\n", "bus.line");
    EXPECT_NEAR(at_temperature(line, 127.99).segments.front().r, 2.0 * 0.0078125 * 0.01, 1e-15);
    expect_refused_at(line, 128.0, 2, "has no positive r at 128 C");
    expect_refused_at(line, 128.01, 2, "has no positive r");
}

TEST(Temperature, QuadraticTermCanMakeFactorNegative)
{
    Line line = parse_line_text(
        ".line bus near=in far=out\n.segment s1 sections=10 r=2 c=1p tnom=0 tc1=0 tc2=-1u\n.end\n", "bus.line");
    EXPECT_NEAR(at_temperature(line, 999.0).segments.front().r, 2.0 * (1.0 - 0.998001), 1e-12);
    expect_refused_at(line, 1001.0, 2, "has no positive r");
    expect_refused_at(line, -1001.0, 2, "has no positive r");
}

}
}
