#include "elspread/reduction/bound.hpp"
#include "elspread/reduction/segments.hpp"

#include <Eigen/Eigenvalues>
#include <gtest/gtest.h>

#include <cmath>

using namespace elspread;

namespace {

Line unequal_rc()
{
    return parse_line_text(".line route near=a far=b\n"
                           ".segment s1 sections=3 r=10 c=0.4f\n"
                           ".segment s2 sections=2 r=25 c=0.9f\n"
                           ".segment s3 sections=4 r=6 c=0.2f\n"
                           ".end\n",
                           "route.line");
}

Line unequal_rlc()
{
    return parse_line_text(".line trace near=a far=b\n"
                           ".segment s1 sections=2 r=0.02 c=0.8p l=0.8n\n"
                           ".segment s2 sections=4 r=0.035 c=1.2p l=1.1n\n"
                           ".segment s3 sections=3 r=0.05 c=0.9p l=1.5n\n"
                           ".end\n",
                           "trace.line");
}

Line one_segment_rc()
{
    return parse_line_text(".line wire near=a far=b\n.segment s1 sections=20 r=50 c=2f\n.end\n", "wire.line");
}

// every segment's parameters moved apart, so that a mode taken at the means would show
Parameters moved(const Line& line)
{
    Parameters parameters = Parameters::mean_of(line);
    for (int i = 0; i < parameters.segments(); ++i) {
        parameters.r[i] *= 1.0 + 0.2 * (i + 1);
        parameters.c[i] *= 1.0 - 0.1 * (i + 1);
        parameters.l[i] *= 1.0 + 0.15 * (i + 1);
    }
    return parameters;
}

// the ladder's K and M built densely from the line's sections, for Eigen's generalized eigensolver
double dense_highest_mode(const Line& line, const Parameters& parameters, double source_ohm, double load_farad)
{
    int nodes = line.total_sections();
    Eigen::MatrixXd k = Eigen::MatrixXd::Zero(nodes, nodes);
    Eigen::MatrixXd m = Eigen::MatrixXd::Zero(nodes, nodes);
    int node = 0;
    for (int i = 0; i < parameters.segments(); ++i) {
        for (int section = 0; section < line.segments[i].sections; ++section) {
            // the branch into node k comes from node k - 1, or from the grounded near port
            double series = line.is_rlc() ? parameters.l[i] : parameters.r[i] + (node == 0 ? source_ohm : 0.0);
            k(node, node) += 1.0 / series;
            if (node > 0) {
                k(node - 1, node - 1) += 1.0 / series;
                k(node - 1, node) -= 1.0 / series;
                k(node, node - 1) -= 1.0 / series;
            }
            m(node, node) = parameters.c[i];
            ++node;
        }
    }
    m(nodes - 1, nodes - 1) += load_farad;
    Eigen::GeneralizedSelfAdjointEigenSolver<Eigen::MatrixXd> solver(k, m, Eigen::EigenvaluesOnly);
    double largest = solver.eigenvalues().maxCoeff();
    return line.is_rlc() ? std::sqrt(largest) : largest;
}

// the largest pole magnitude of the MNA with 1/Rs at the near port and CL at the far port, the near port
// node, which has no capacitor, eliminated by a Schur complement
double largest_pole(const AffineSystem& system, const Parameters& parameters, double source_ohm, double load_farad)
{
    Eigen::MatrixXd g = Eigen::MatrixXd(system.g_matrix(parameters));
    Eigen::MatrixXd c = Eigen::MatrixXd(system.c_matrix(parameters));
    g(0, 0) += 1.0 / source_ohm;
    c(system.far_node(), system.far_node()) += load_farad;
    int rest = system.size() - 1;
    Eigen::MatrixXd g_rest = g.bottomRightCorner(rest, rest) - g.bottomLeftCorner(rest, 1) * g.topRightCorner(1, rest) / g(0, 0);
    Eigen::MatrixXd c_rest = c.bottomRightCorner(rest, rest);
    Eigen::EigenSolver<Eigen::MatrixXd> solver(c_rest.inverse() * g_rest, false);
    return solver.eigenvalues().cwiseAbs().maxCoeff();
}

// H of the full line from the chain of its sections' ABCD matrices, apart from the MNA
Complex chain_transfer(const Line& line, const Parameters& parameters, Complex s, double source_ohm, double load_farad)
{
    Eigen::Matrix2cd chain = Eigen::Matrix2cd::Identity();
    for (int i = 0; i < parameters.segments(); ++i) {
        Eigen::Matrix2cd series;
        series << 1.0, parameters.r[i] + s * parameters.l[i], 0.0, 1.0;
        Eigen::Matrix2cd shunt;
        shunt << 1.0, 0.0, s * parameters.c[i], 1.0;
        for (int section = 0; section < line.segments[i].sections; ++section) chain = chain * series * shunt;
    }
    Complex load = s * load_farad;
    return 1.0 / (chain(0, 0) + chain(0, 1) * load + source_ohm * (chain(1, 0) + chain(1, 1) * load));
}

// H of a two-port from the ABCD matrix of its Z
Complex impedance_transfer(const Eigen::Matrix2cd& z, Complex s, double source_ohm, double load_farad)
{
    Complex a = z(0, 0) / z(1, 0);
    Complex b = (z(0, 0) * z(1, 1) - z(0, 1) * z(1, 0)) / z(1, 0);
    Complex c = 1.0 / z(1, 0);
    Complex d = z(1, 1) / z(1, 0);
    Complex load = s * load_farad;
    return 1.0 / (a + b * load + source_ohm * (c + d * load));
}

}

TEST(LoadedTransfer, OneSectionIsTheDividerIntoBothCapacitors)
{
    Line line = parse_line_text(".line one near=a far=b\n.segment s1 sections=1 r=100 c=2p\n.end\n", "one.line");
    AffineSystem system = build_system(line);
    Complex s(0.0, 2.0 * M_PI * 1e9);
    Eigen::Matrix2cd z = full_impedance(system, Parameters::mean_of(line), s);
    Complex expected = 1.0 / (1.0 + s * (50.0 + 100.0) * (2e-12 + 3e-12));
    EXPECT_LT(std::abs(loaded_transfer(z, s, 50.0, 3e-12) - expected), 1e-12);
}

TEST(LoadedTransfer, WithoutLoadIsTheOpenTransfer)
{
    Line line = unequal_rlc();
    AffineSystem system = build_system(line);
    for (double omega : {1e8, 3e9, 4e10}) {
        Complex s(0.0, omega);
        Eigen::Matrix2cd z = full_impedance(system, Parameters::mean_of(line), s);
        EXPECT_EQ(loaded_transfer(z, s, 14.0, 0.0), transfer(z, 14.0)) << omega;
    }
}

TEST(RampSpectrum, ClosedFormPoints)
{
    double edge = 1e-9;
    double omega = M_PI / edge;
    EXPECT_NEAR(ramp_spectrum(omega, edge), 2.0 / (M_PI * omega), 1e-15 / omega);
    EXPECT_LT(ramp_spectrum(2.0 * M_PI / edge, edge), 1e-15 * edge);
    EXPECT_NEAR(1e3 * ramp_spectrum(1e3, edge), 1.0, 1e-12);
    EXPECT_THROW(ramp_spectrum(0.0, edge), std::invalid_argument);
    EXPECT_THROW(ramp_spectrum(omega, 0.0), std::invalid_argument);
}

TEST(HighestMode, MatchesTheDenseGeneralizedEigensolver)
{
    // the RC line with its resistance and the source's in the first branch, the RLC line without resistance
    for (const Line& line : {unequal_rc(), unequal_rlc()}) {
        for (const Parameters& parameters : {Parameters::mean_of(line), moved(line)}) {
            double mode = highest_mode(line, parameters, 14.0, 10e-15);
            EXPECT_NEAR(mode, dense_highest_mode(line, parameters, 14.0, 10e-15), 1e-9 * mode) << line.name;
        }
    }
}

TEST(HighestMode, TruePoleOfALossyRlcLineLiesWithinOnePercent)
{
    // 2.4 to 8 ohm a section against 60 to 140 ohm of reactance at the top, and 14 ohm at the source; the
    // largest pole's magnitude is 0.9953 of the lossless ladder's highest mode
    Line line = parse_line_text(".line lossy near=a far=b\n"
                                ".segment s1 sections=2 r=2 c=0.8p l=0.8n\n"
                                ".segment s2 sections=4 r=3.5 c=1.2p l=1.1n\n"
                                ".segment s3 sections=3 r=5 c=0.9p l=1.5n\n"
                                ".end\n",
                                "lossy.line");
    AffineSystem system = build_system(line);
    Parameters parameters = moved(line);
    double mode = highest_mode(line, parameters, 14.0, 10e-12);
    double pole = largest_pole(system, parameters, 14.0, 10e-12);
    EXPECT_NEAR(pole / mode, 1.0, 0.01);
}

TEST(HighestMode, RefusesAWrongParameterCount)
{
    Line line = unequal_rc();
    Parameters parameters = Parameters::mean_of(line);
    parameters.c.pop_back();
    EXPECT_THROW(highest_mode(line, parameters, 14.0, 0.0), std::invalid_argument);
    EXPECT_THROW(highest_mode(line, Parameters::mean_of(line), -1.0, 0.0), std::invalid_argument);
}

TEST(RampErrorBound, MatchesSimpsonOnAChainOfSections)
{
    // the segment model at a tenth of the band keeps 11 of the 41 states
    Line line = one_segment_rc();
    AffineSystem system = build_system(line);
    double edge = 20e-12;
    double source = 100.0;
    double load = 5e-15;
    ReducedModel truncated = reduce_segments(line, system, {band_top(edge, 0.1), 2}).model;
    ReducedModel wider = reduce_segments(line, system, {band_top(edge, default_band_top), 2}).model;
    ASSERT_LT(truncated.size, system.size());
    Parameters mean = Parameters::mean_of(line);
    std::vector<RampBound> bounds = ramp_error_bounds(line, system, {&truncated, &wider}, mean, source, load, edge);
    ASSERT_EQ(bounds.size(), 2u);
    EXPECT_EQ(bounds[0].top, highest_mode(line, mean, source, load));
    EXPECT_GE(bounds[0].intervals, first_bound_intervals * 2);

    // composite Simpson on 65536 intervals; the model keeps the static response, so the integrand goes to
    // zero at w = 0 and the first point adds nothing
    const int intervals = 65536;
    double step = bounds[0].top / intervals;
    double sum = 0.0;
    for (int k = 1; k <= intervals; ++k) {
        double omega = k * step;
        Complex s(0.0, omega);
        Complex full = chain_transfer(line, mean, s, source, load);
        Complex model = impedance_transfer(reduced_impedance(truncated, mean, s), s, source, load);
        double half = 0.5 * omega * edge;
        double spectrum = std::abs(std::sin(half)) / half / omega;
        sum += (k == intervals ? 1.0 : k % 2 == 1 ? 4.0 : 2.0) * std::abs(full - model) * spectrum;
    }
    double simpson = sum * step / 3.0 / M_PI;
    EXPECT_NEAR(bounds[0].value, simpson, 1e-3 * simpson);
    EXPECT_GT(bounds[0].value, 1e-5);
    EXPECT_GT(bounds[0].value, 100.0 * bounds[1].value);

    // each model alone gives what it gives beside the other
    EXPECT_EQ(ramp_error_bounds(line, system, {&truncated}, mean, source, load, edge).front().value, bounds[0].value);
    EXPECT_EQ(ramp_error_bounds(line, system, {&wider}, mean, source, load, edge).front().value, bounds[1].value);
}

TEST(RampErrorBound, ModelOfTheWholeNetGivesNothing)
{
    // segments of one section have no interior, so the segment basis keeps every state
    for (bool rlc : {false, true}) {
        std::string inductance = rlc ? " l=1n" : "";
        Line line = parse_line_text(".line short near=a far=b\n"
                                    ".segment s1 sections=1 r=1 c=1p" + inductance + "\n"
                                    ".segment s2 sections=1 r=2 c=2p" + inductance + "\n"
                                    ".segment s3 sections=1 r=3 c=1p" + inductance + "\n"
                                    ".end\n",
                                    "short.line");
        AffineSystem system = build_system(line);
        ReducedModel whole = reduce_segments(line, system, {2e10, 4}).model;
        ASSERT_EQ(whole.size, system.size());
        RampBound bound = ramp_error_bounds(line, system, {&whole}, moved(line), 14.0, 1e-12, 1e-10).front();
        EXPECT_LT(bound.value, 1e-9) << line.is_rlc();
    }
}

TEST(RampErrorBound, AnUnsettledIntegralFails)
{
    // a nearly lossless line driven without resistance rings at resonances far narrower than any interval
    Line line = parse_line_text(".line lossless near=a far=b\n.segment s1 sections=10 r=1u c=1p l=1n\n.end\n", "lossless.line");
    AffineSystem system = build_system(line);
    ReducedModel model = reduce_segments(line, system, {band_top(1e-9, 0.1), 2}).model;
    try {
        ramp_error_bounds(line, system, {&model}, Parameters::mean_of(line), 0.0, 0.0, 1e-9);
        FAIL() << "an unsettled bound passed";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("did not settle within 131072 intervals"), std::string::npos) << error.what();
    }
}

TEST(RampErrorBound, RefusesGarbledInput)
{
    Line line = unequal_rc();
    AffineSystem system = build_system(line);
    ReducedModel model = reduce_segments(line, system, {1e12, 2}).model;
    Parameters mean = Parameters::mean_of(line);
    EXPECT_THROW(ramp_error_bounds(line, system, {&model}, mean, 14.0, 1e-15, 0.0), std::invalid_argument);
    EXPECT_THROW(ramp_error_bounds(line, system, {&model}, mean, 14.0, 1e-15, -1e-9), std::invalid_argument);
    EXPECT_THROW(ramp_error_bounds(line, system, {&model}, mean, -14.0, 1e-15, 1e-9), std::invalid_argument);
    EXPECT_THROW(ramp_error_bounds(line, system, {&model}, mean, 14.0, -1e-15, 1e-9), std::invalid_argument);
    EXPECT_THROW(ramp_error_bounds(line, system, {}, mean, 14.0, 1e-15, 1e-9), std::invalid_argument);

    // a model of another line, with one segment fewer
    Line shorter = parse_line_text(".line route near=a far=b\n"
                                   ".segment s1 sections=3 r=10 c=0.4f\n"
                                   ".segment s2 sections=2 r=25 c=0.9f\n"
                                   ".end\n",
                                   "shorter.line");
    ReducedModel other = reduce_segments(shorter, build_system(shorter), {1e12, 2}).model;
    EXPECT_THROW(ramp_error_bounds(line, system, {&model, &other}, mean, 14.0, 1e-15, 1e-9), std::invalid_argument);

    Parameters fewer = mean;
    fewer.r.pop_back();
    EXPECT_THROW(ramp_error_bounds(line, system, {&model}, fewer, 14.0, 1e-15, 1e-9), std::invalid_argument);
}
