#pragma once

#include "elspread/reduction/line.hpp"

#include <cstdint>
#include <random>
#include <string>
#include <vector>

namespace elspread {

// Standard normal draws from std::mt19937_64 by the Box-Muller transform, written out here because
// std::normal_distribution gives other numbers under other standard libraries.
class Gaussian {
public:
    explicit Gaussian(std::uint64_t seed) : engine_(seed) {}
    double next();

private:
    double uniform();
    std::mt19937_64 engine_;
    bool has_spare_ = false;
    double spare_ = 0.0;
};

struct Samples {
    std::vector<Parameters> draws;
    long redraws = 0;
};

// Draws count samples of every segment's r, c and (on RLC lines) l, in that order from the near end,
// Gaussian about the line's means with its sigmas and never cut at the bounds. A draw that is not
// physical (r or c at or below zero, l below zero) is drawn again and counted. A segment without a sigma
// for one of its parameters is refused.
Samples draw_samples(const Line& line, int count, std::uint64_t seed);

// The same from a running stream, so that the lines of one path draw from one seed in turn.
Samples draw_samples(const Line& line, int count, Gaussian& gaussian);

// The sampler gives up once the redraws pass redraw_limit a sample, as sigmas that need so many are not
// physical. redraws_allowed says whether a redraw count is still within the limit for count samples.
constexpr long redraw_limit = 1000;
bool redraws_allowed(long redraws, int count);

struct Realised {
    std::string name;
    double mean = 0.0;
    double sigma = 0.0;
    double target_mean = 0.0;
    double target_sigma = 0.0;
    double mean_errors = 0.0;
    double sigma_errors = 0.0;
};

// The realised mean and sigma of every parameter, and their distance from the line's values in standard
// errors (sigma / sqrt(n) for the mean, sigma / sqrt(2 (n - 1)) for the sigma). Under a zero sigma every draw
// must equal the mean, or both distances are infinite.
std::vector<Realised> realised_statistics(const Line& line, const Samples& samples);
constexpr double realised_limit = 4.0;

double mean_of(const std::vector<double>& values);
double sigma_of(const std::vector<double>& values);

// Two-sample Kolmogorov-Smirnov distance: the largest gap between the two empirical distribution functions.
double ks_distance(std::vector<double> first, std::vector<double> second);

}
