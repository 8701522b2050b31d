#include "elspread/reduction/numbers.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>

namespace elspread {

namespace {

bool scale_of(const std::string& suffix, double& scale)
{
    std::string lower;
    for (char ch : suffix)
        lower += static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
    if (lower.empty()) scale = 1.0;
    else if (lower == "t") scale = 1e12;
    else if (lower == "g") scale = 1e9;
    else if (lower == "meg") scale = 1e6;
    else if (lower == "k") scale = 1e3;
    else if (lower == "m") scale = 1e-3;
    else if (lower == "u") scale = 1e-6;
    else if (lower == "n") scale = 1e-9;
    else if (lower == "p") scale = 1e-12;
    else if (lower == "f") scale = 1e-15;
    else if (lower == "a") scale = 1e-18;
    else return false;
    return true;
}

}

bool parse_spice_number(const std::string& text, double& value)
{
    if (text.empty()) return false;
    const char* begin = text.c_str();
    char* end = nullptr;
    double mantissa = std::strtod(begin, &end);
    if (end == begin) return false;

    // strtod accepts "inf", "nan" and hex floats, none of which a line file may hold
    for (const char* p = begin; p != end; ++p)
        if (!(std::isdigit(static_cast<unsigned char>(*p)) || *p == '.' || *p == '-' || *p == '+' || *p == 'e' || *p == 'E'))
            return false;

    double scale = 1.0;
    if (!scale_of(std::string(end), scale)) return false;
    value = mantissa * scale;
    return std::isfinite(value);
}

bool parse_percent(const std::string& text, double& fraction)
{
    if (text.size() < 2 || text.back() != '%') return false;
    double percent = 0.0;
    if (!parse_spice_number(text.substr(0, text.size() - 1), percent)) return false;
    fraction = percent / 100.0;
    return true;
}

std::string format_number(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

}
