#include "elspread/reduction/sampling.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <random>

using namespace elspread;

namespace {

Line spread(const std::string& extra)
{
    return parse_line_text(".line s near=a far=b\n"
                           ".segment s1 sections=10 r=1 c=1p l=1n r_sigma=0.3 c_sigma=0.3p l_sigma=0.3n " + extra + "\n"
                           ".end\n",
                           "s.line");
}

}

TEST(Gaussian, EngineIsTheStandardsMersenneTwister)
{
    // the C++ standard fixes the 10000th draw of a default-seeded mt19937_64
    std::mt19937_64 engine;
    engine.discard(9999);
    EXPECT_EQ(engine(), 9981545732273789042ULL);
}

TEST(Gaussian, FixedSeedGivesTheSameFirstValues)
{
    // Box-Muller on (x >> 11 + 1) 2^-53 of the first four draws of mt19937_64 seeded with 1, worked out apart
    Gaussian gaussian(1);
    const double golden[] = {1.3128515289855609, 1.5159465040060633, 1.2506039211781215, 0.1661713810523931};
    for (double value : golden) EXPECT_NEAR(gaussian.next(), value, 1e-15 * std::abs(value));
}

TEST(Gaussian, ThirtyPercentSigmaOverTenThousandDraws)
{
    Gaussian gaussian(7);
    std::vector<double> values;
    for (int k = 0; k < 10000; ++k) values.push_back(1.0 + 0.3 * gaussian.next());
    EXPECT_NEAR(sigma_of(values), 0.3, 0.02 * 0.3);
    EXPECT_NEAR(mean_of(values), 1.0, 4.0 * 0.3 / 100.0);
}

TEST(Sampler, RunningStreamContinuesWhereTheLastLineStopped)
{
    // one sample of an RLC segment takes three draws, so the second line starts on the fourth value
    Gaussian stream(1);
    Samples first = draw_samples(spread(""), 1, stream);
    Samples second = draw_samples(spread(""), 1, stream);
    Samples seeded = draw_samples(spread(""), 1, 1);
    EXPECT_EQ(first.draws[0].r, seeded.draws[0].r);
    EXPECT_EQ(first.draws[0].l, seeded.draws[0].l);
    EXPECT_NEAR(second.draws[0].r[0], 1.0 + 0.3 * 0.1661713810523931, 1e-14);
    EXPECT_NE(second.draws[0].r, first.draws[0].r);
}

TEST(Sampler, BoundLeavesTheDrawsUntouched)
{
    Samples free = draw_samples(spread(""), 500, 11);
    Samples bounded = draw_samples(spread("bound=15%"), 500, 11);
    ASSERT_EQ(free.draws.size(), bounded.draws.size());
    for (size_t k = 0; k < free.draws.size(); ++k) {
        EXPECT_EQ(free.draws[k].r, bounded.draws[k].r);
        EXPECT_EQ(free.draws[k].c, bounded.draws[k].c);
        EXPECT_EQ(free.draws[k].l, bounded.draws[k].l);
    }
    int outside = 0;
    for (const auto& draw : bounded.draws) outside += std::abs(draw.r[0] - 1.0) > 0.15;
    EXPECT_GT(outside, 100);
}

TEST(Sampler, ZeroSigmaGivesTheMeanExactly)
{
    Line line = parse_line_text(".line z near=a far=b\n.segment s1 sections=2 r=0.7 c=3p l=2n r_sigma=0 c_sigma=0 l_sigma=0\n.end\n",
                                "z.line");
    Samples samples = draw_samples(line, 50, 3);
    for (const auto& draw : samples.draws) {
        EXPECT_EQ(draw.r[0], 0.7);
        EXPECT_EQ(draw.c[0], 3e-12);
        EXPECT_EQ(draw.l[0], 2e-9);
    }
    for (const Realised& realised : realised_statistics(line, samples)) {
        EXPECT_EQ(realised.mean_errors, 0.0);
        EXPECT_EQ(realised.sigma_errors, 0.0);
    }
}

TEST(Sampler, NonPhysicalDrawsAreDrawnAgainAndCounted)
{
    Line line = parse_line_text(".line w near=a far=b\n.segment s1 sections=2 r=1 c=1p r_sigma=0.6 c_sigma=0.6p\n.end\n", "w.line");
    Samples samples = draw_samples(line, 2000, 5);
    EXPECT_GT(samples.redraws, 0);
    for (const auto& draw : samples.draws) {
        EXPECT_GT(draw.r[0], 0.0);
        EXPECT_GT(draw.c[0], 0.0);
    }
}

TEST(Sampler, BadCountOrMissingSigmaFails)
{
    EXPECT_THROW(draw_samples(spread(""), 0, 1), std::invalid_argument);
    EXPECT_THROW(draw_samples(spread(""), -3, 1), std::invalid_argument);
    Line without = parse_line_text(".line n near=a far=b\n.segment s1 sections=2 r=1 c=1p\n.end\n", "n.line");
    EXPECT_THROW(draw_samples(without, 10, 1), InputError);
    EXPECT_THROW(parse_line_text(".line n near=a far=b\n.segment s1 sections=2 r=1 c=1p r_sigma=-0.1\n.end\n", "n.line"),
                 InputError);
}

TEST(Sampler, RedrawLimitIsAThousandASample)
{
    EXPECT_TRUE(redraws_allowed(1000, 1));
    EXPECT_FALSE(redraws_allowed(1001, 1));
    EXPECT_TRUE(redraws_allowed(250000, 250));
    EXPECT_FALSE(redraws_allowed(250001, 250));
}

TEST(Realised, StandardErrorsJustPastFour)
{
    // 100 draws at 1 +- 0.1 have mean 1 and sigma 0.1 exactly; moving them all moves only the mean
    Line line = parse_line_text(".line t near=a far=b\n.segment s1 sections=1 r=1 c=1p r_sigma=0.1 c_sigma=0\n.end\n", "t.line");
    auto shifted = [&](double offset) {
        Samples samples;
        for (int k = 0; k < 100; ++k) {
            Parameters draw = Parameters::mean_of(line);
            draw.r[0] = 1.0 + offset + (k % 2 == 0 ? 0.1 : -0.1) * std::sqrt(99.0 / 100.0);
            samples.draws.push_back(draw);
        }
        return realised_statistics(line, samples).front();
    };
    double standard_error = 0.1 / 10.0;
    EXPECT_NEAR(shifted(4.01 * standard_error).mean_errors, 4.01, 1e-9);
    EXPECT_NEAR(shifted(3.99 * standard_error).mean_errors, 3.99, 1e-9);
    EXPECT_NEAR(shifted(0.0).sigma_errors, 0.0, 1e-9);
}

TEST(Statistics, MeanAndSigmaMatchHandCalculation)
{
    EXPECT_DOUBLE_EQ(mean_of({1.0, 2.0, 6.0}), 3.0);
    EXPECT_DOUBLE_EQ(sigma_of({1.0, 2.0, 6.0}), std::sqrt(7.0));
    EXPECT_THROW(mean_of({}), std::invalid_argument);
    EXPECT_THROW(sigma_of({1.0}), std::invalid_argument);
}

TEST(KolmogorovSmirnov, HandCalculatedCaseInBothOrders)
{
    // the empirical functions part most at 3, where the first has reached 1 and the second 2/4
    std::vector<double> first = {3.0, 1.0, 2.0};
    std::vector<double> second = {4.5, 1.5, 3.5, 2.5};
    EXPECT_DOUBLE_EQ(ks_distance(first, second), 0.5);
    EXPECT_DOUBLE_EQ(ks_distance(second, first), 0.5);
}

TEST(KolmogorovSmirnov, TiesCountOnce)
{
    EXPECT_DOUBLE_EQ(ks_distance({1.0, 1.0, 2.0}, {1.0, 2.0, 2.0}), 1.0 / 3.0);
    EXPECT_DOUBLE_EQ(ks_distance({1.0, 2.0}, {1.0, 2.0}), 0.0);
}

TEST(KolmogorovSmirnov, EmptyOrGarbledSetFails)
{
    EXPECT_THROW(ks_distance({}, {1.0}), std::invalid_argument);
    EXPECT_THROW(ks_distance({1.0, std::nan("")}, {1.0}), std::runtime_error);
}
