#pragma once

#include <string>

namespace elspread {

// The greatest of the values offered, with where it came from. A non-finite value is refused, and
// asking an empty record for its value fails, so a check that judged nothing never reports zero.
class Worst {
public:
    void offer(double value, const std::string& where);
    bool empty() const { return count_ == 0; }
    double value() const;
    const std::string& where() const;
    int count() const { return count_; }

private:
    double value_ = 0.0;
    std::string where_;
    int count_ = 0;
};

}
