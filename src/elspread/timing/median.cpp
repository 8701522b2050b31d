#include "elspread/timing/median.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace elspread {

namespace {

std::vector<double> signed_errors(const std::vector<double>& ours, const std::vector<double>& kit)
{
    if (ours.size() != kit.size())
        throw std::invalid_argument("relative errors of " + std::to_string(ours.size()) + " values against " +
                                    std::to_string(kit.size()) + " kit values");
    std::vector<double> errors;
    for (size_t k = 0; k < ours.size(); ++k) {
        if (!std::isfinite(ours[k]) || !std::isfinite(kit[k]))
            throw std::invalid_argument("relative error of a value that is not finite, entry " + std::to_string(k + 1));
        if (kit[k] == 0.0)
            throw std::invalid_argument("relative error against a kit value of zero, entry " + std::to_string(k + 1));
        errors.push_back((ours[k] - kit[k]) / std::abs(kit[k]));
    }
    return errors;
}

}

std::vector<double> relative_errors(const std::vector<double>& ours, const std::vector<double>& kit)
{
    std::vector<double> errors = signed_errors(ours, kit);
    for (double& error : errors) error = std::abs(error);
    return errors;
}

double median(std::vector<double> values)
{
    if (values.empty()) throw std::invalid_argument("the median of an empty list");
    for (double value : values)
        if (!std::isfinite(value)) throw std::invalid_argument("the median of a list holding a value that is not finite");
    std::sort(values.begin(), values.end());
    size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

double median_relative_error(const std::vector<double>& ours, const std::vector<double>& kit)
{
    return median(relative_errors(ours, kit));
}

double mean_signed_relative_error(const std::vector<double>& ours, const std::vector<double>& kit)
{
    std::vector<double> errors = signed_errors(ours, kit);
    if (errors.empty()) throw std::invalid_argument("the mean of an empty list");
    double total = 0.0;
    for (double error : errors) total += error;
    return total / errors.size();
}

}
