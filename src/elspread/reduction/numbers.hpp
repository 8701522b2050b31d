#pragma once

#include <string>

namespace elspread {

// Parses a SPICE number: a decimal with an optional scale suffix (t g meg k m u n p f a, any case).
// Returns false on anything else, so "1pF" and "1x" are refused rather than read as 1p or 1.
bool parse_spice_number(const std::string& text, double& value);

// Parses a percentage such as "15%" into the fraction 0.15.
bool parse_percent(const std::string& text, double& fraction);

std::string format_number(double value);

}
