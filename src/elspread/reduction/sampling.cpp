#include "elspread/reduction/sampling.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace elspread {

double Gaussian::uniform()
{
    // 53 random bits in (0, 1], so the logarithm below never sees zero
    return (static_cast<double>(engine_() >> 11) + 1.0) * 0x1.0p-53;
}

double Gaussian::next()
{
    if (has_spare_) {
        has_spare_ = false;
        return spare_;
    }
    double radius = std::sqrt(-2.0 * std::log(uniform()));
    double angle = 2.0 * M_PI * uniform();
    spare_ = radius * std::sin(angle);
    has_spare_ = true;
    return radius * std::cos(angle);
}

Samples draw_samples(const Line& line, int count, std::uint64_t seed)
{
    Gaussian gaussian(seed);
    return draw_samples(line, count, gaussian);
}

Samples draw_samples(const Line& line, int count, Gaussian& gaussian)
{
    if (count < 1) throw std::invalid_argument("the sample count must be at least 1");
    for (const auto& segment : line.segments) {
        std::string where = line.file + ":" + std::to_string(segment.line_number) + ": segment '" + segment.name + "' ";
        if (!segment.r_sigma || !segment.c_sigma || (line.is_rlc() && !segment.l_sigma))
            throw InputError(where + "has no sigma for one of its parameters");
    }

    Samples samples;
    auto draw = [&](double mean, double sigma, bool zero_allowed) {
        for (;;) {
            double value = mean + sigma * gaussian.next();
            if (zero_allowed ? value >= 0.0 : value > 0.0) return value;
            ++samples.redraws;
            if (!redraws_allowed(samples.redraws, count))
                throw std::runtime_error("more than " + std::to_string(redraw_limit) + " redraws a sample; the sigmas are not physical");
        }
    };
    for (int k = 0; k < count; ++k) {
        Parameters parameters = Parameters::mean_of(line);
        for (size_t i = 0; i < line.segments.size(); ++i) {
            const Segment& segment = line.segments[i];
            parameters.r[i] = draw(segment.r, *segment.r_sigma, false);
            parameters.c[i] = draw(segment.c, *segment.c_sigma, false);
            if (line.is_rlc()) parameters.l[i] = draw(segment.l, *segment.l_sigma, true);
        }
        samples.draws.push_back(parameters);
    }
    return samples;
}

bool redraws_allowed(long redraws, int count)
{
    return redraws <= redraw_limit * count;
}

double mean_of(const std::vector<double>& values)
{
    if (values.empty()) throw std::invalid_argument("no values");
    double sum = 0.0;
    for (double value : values) sum += value;
    return sum / static_cast<double>(values.size());
}

double sigma_of(const std::vector<double>& values)
{
    if (values.size() < 2) throw std::invalid_argument("a sigma needs two values");
    double mean = mean_of(values);
    double sum = 0.0;
    for (double value : values) sum += (value - mean) * (value - mean);
    return std::sqrt(sum / static_cast<double>(values.size() - 1));
}

std::vector<Realised> realised_statistics(const Line& line, const Samples& samples)
{
    int n = static_cast<int>(samples.draws.size());
    if (n < 2) throw std::invalid_argument("realised statistics need two samples");
    std::vector<Realised> result;
    for (size_t i = 0; i < line.segments.size(); ++i) {
        const Segment& segment = line.segments[i];
        struct Kind {
            const char* name;
            double mean;
            double sigma;
            std::vector<double> Parameters::*list;
        };
        std::vector<Kind> kinds = {{"r", segment.r, segment.r_sigma.value_or(0.0), &Parameters::r},
                                   {"c", segment.c, segment.c_sigma.value_or(0.0), &Parameters::c}};
        if (line.is_rlc()) kinds.push_back({"l", segment.l, segment.l_sigma.value_or(0.0), &Parameters::l});
        for (const Kind& kind : kinds) {
            std::vector<double> values;
            for (const auto& draw : samples.draws) values.push_back((draw.*kind.list)[i]);
            Realised realised;
            realised.name = kind.name + std::to_string(i + 1);
            realised.mean = mean_of(values);
            realised.sigma = sigma_of(values);
            realised.target_mean = kind.mean;
            realised.target_sigma = kind.sigma;
            if (kind.sigma == 0.0) {
                bool exact = std::all_of(values.begin(), values.end(), [&](double value) { return value == kind.mean; });
                realised.mean_errors = exact ? 0.0 : INFINITY;
                realised.sigma_errors = exact ? 0.0 : INFINITY;
            } else {
                realised.mean_errors = std::abs(realised.mean - kind.mean) / (kind.sigma / std::sqrt(n));
                realised.sigma_errors = std::abs(realised.sigma - kind.sigma) / (kind.sigma / std::sqrt(2.0 * (n - 1)));
            }
            result.push_back(realised);
        }
    }
    return result;
}

double ks_distance(std::vector<double> first, std::vector<double> second)
{
    if (first.empty() || second.empty()) throw std::invalid_argument("the KS distance needs two non-empty sets");
    for (double value : first)
        if (!std::isfinite(value)) throw std::runtime_error("a non-finite value in the first set");
    for (double value : second)
        if (!std::isfinite(value)) throw std::runtime_error("a non-finite value in the second set");
    std::sort(first.begin(), first.end());
    std::sort(second.begin(), second.end());
    double n1 = static_cast<double>(first.size());
    double n2 = static_cast<double>(second.size());
    size_t i = 0, j = 0;
    double distance = 0.0;

    // step both functions past every copy of the next value before comparing, so ties count once
    while (i < first.size() || j < second.size()) {
        double next;
        if (i == first.size()) next = second[j];
        else if (j == second.size()) next = first[i];
        else next = std::min(first[i], second[j]);
        while (i < first.size() && first[i] == next) ++i;
        while (j < second.size() && second[j] == next) ++j;
        distance = std::max(distance, std::abs(i / n1 - j / n2));
    }
    return distance;
}

}
