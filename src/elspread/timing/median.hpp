#pragma once

#include <vector>

namespace elspread {

// |ours - kit| / |kit| for each pair. Lists of unequal length, a kit value of zero and a value that is
// not finite are refused.
std::vector<double> relative_errors(const std::vector<double>& ours, const std::vector<double>& kit);

// The median; of an even count, the mean of the middle two. An empty list is refused.
double median(std::vector<double> values);

double median_relative_error(const std::vector<double>& ours, const std::vector<double>& kit);

// The mean of (ours - kit) / |kit|, so a positive value says ours is slower on the whole.
double mean_signed_relative_error(const std::vector<double>& ours, const std::vector<double>& kit);

}
