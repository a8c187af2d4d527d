// Response-surface fitting and D-optimal designs

#ifndef UCPADMOD_SURFACE_HPP
#define UCPADMOD_SURFACE_HPP

#include <string>
#include <vector>

namespace ucpadmod {

// Hold one fitted polynomial surface
class SurfaceFit {
public:
    SurfaceFit();

    int rowCount() const { return rows; }
    int dimension() const { return columns; }
    int termCount() const { return static_cast<int>(coefficientValues.size()); }

    // Return exponent vectors flattened row by row, termCount x dimension
    std::vector<int> exponents() const { return exponentValues; }
    std::vector<double> coefficients() const { return coefficientValues; }
    std::vector<double> leaveOneOut() const { return leaveOneOutValues; }
    double press() const { return pressValue; }
    double rms() const { return rmsValue; }

#ifndef SWIG
    int rows;
    int columns;
    std::vector<int> exponentValues;
    std::vector<double> coefficientValues;
    std::vector<double> leaveOneOutValues;
    double pressValue;
    double rmsValue;
#endif
};

// List all monomials of total order up to order, flattened row by row
std::vector<int> candidateTerms(int dimension, int order);

// Fit with greedy forward selection of terms by PRESS
SurfaceFit fitSelect(const std::vector<double>& points, int dimension,
                     const std::vector<double>& values, int order, double ridge);

// Fit with the same selection over given candidates, the first of them the intercept
SurfaceFit fitSelectFrom(const std::vector<double>& points, int dimension,
                         const std::vector<double>& values,
                         const std::vector<int>& exponents, double ridge);

// Fit a fixed set of terms
SurfaceFit fitTerms(const std::vector<double>& points, int dimension,
                    const std::vector<double>& values,
                    const std::vector<int>& exponents, double ridge);

// Evaluate a polynomial surface at one point
double predict(const std::vector<int>& exponents,
               const std::vector<double>& coefficients,
               const std::vector<double>& point);

// Choose count candidate rows by Fedorov exchange
std::vector<int> dOptimal(const std::vector<double>& candidates, int dimension,
                          int count, long long seed, int order);

// Return log det of the information matrix of chosen rows
double logDet(const std::vector<double>& candidates, int dimension,
              const std::vector<int>& rows, int order);

// Return the fixed sign of an I-V entry's region, 0 inside the rails
int ivSign(const std::string& table, double voltage, double vddioLow);

// Map a current to ln(max(s I, 0) + 1 uA)
double ivTransform(double current, int sign);

// Map a fitted value back to a current
double ivInverse(double value, int sign);

// Fit an I-V entry, on the current or on its transform
SurfaceFit fitCurrent(const std::vector<double>& points, int dimension,
                      const std::vector<double>& currents, int sign, int order, double ridge);

// Fit an I-V entry by selection over given candidates
SurfaceFit fitCurrentFrom(const std::vector<double>& points, int dimension,
                          const std::vector<double>& currents, int sign,
                          const std::vector<int>& exponents, double ridge);

// Evaluate an I-V surface at one point, in amperes
double predictCurrent(const std::vector<int>& exponents,
                      const std::vector<double>& coefficients,
                      const std::vector<double>& point, int sign);

// Return leave-one-out errors in amperes from an I-V fit's residuals
std::vector<double> currentErrors(const std::vector<double>& currents,
                                  const std::vector<double>& leaveOneOut, int sign);

}  // namespace ucpadmod

#endif
