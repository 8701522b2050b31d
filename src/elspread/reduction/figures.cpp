#include "elspread/reduction/figures.hpp"

#include <cmath>
#include <stdexcept>

namespace elspread {

void Worst::offer(double value, const std::string& where)
{
    if (!std::isfinite(value)) throw std::runtime_error("non-finite figure from " + where);
    if (count_ == 0 || value > value_) {
        value_ = value;
        where_ = where;
    }
    ++count_;
}

double Worst::value() const
{
    if (count_ == 0) throw std::logic_error("no figure was measured");
    return value_;
}

const std::string& Worst::where() const
{
    if (count_ == 0) throw std::logic_error("no figure was measured");
    return where_;
}

}
