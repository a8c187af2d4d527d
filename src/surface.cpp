// Response-surface fitting and D-optimal designs

#include "surface.hpp"

#include <Eigen/Core>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <limits>
#include <random>
#include <set>
#include <stdexcept>
#include <string>

namespace ucpadmod {

namespace {

using Matrix = Eigen::MatrixXd;
using Vector = Eigen::VectorXd;

constexpr double leverageLimit = 1e-9;
constexpr double rankThreshold = 1e-10;
constexpr double exchangeGain = 1e-9;
constexpr int exchangePasses = 100;

// Keep ln() finite at zero current and flat below the leakage floor
constexpr double currentOffset = 1e-6;

// Refuse a current against its region's sign by more than this, in amperes
constexpr double signTolerance = 1e-4;

// Hold a thin QR factorisation
struct Factor {
    Matrix q;
    Matrix r;
    int rank = 0;
};

// Factorise columns by Gram-Schmidt, dropping dependent ones
Factor factorise(const Matrix& columns)
{
    Factor result;
    result.q = Matrix::Zero(columns.rows(), columns.cols());
    result.r = Matrix::Zero(columns.cols(), columns.cols());
    for (Eigen::Index c = 0; c < columns.cols(); ++c) {
        Vector v = columns.col(c);
        const double original = v.norm();

        // Project out the basis twice; one pass loses orthogonality on nearly dependent columns
        for (int pass = 0; pass < 2; ++pass) {
            for (int k = 0; k < result.rank; ++k) {
                const double projection = result.q.col(k).dot(v);
                result.r(k, c) += projection;
                v -= projection * result.q.col(k);
            }
        }

        // Keep the remainder unless it is rounding
        const double remainder = v.norm();
        if (remainder > rankThreshold * original) {
            result.q.col(result.rank) = v / remainder;
            result.r(result.rank, c) = remainder;
            ++result.rank;
        }
    }
    return result;
}

// Solve R' z = f by forward substitution
Vector forward(const Matrix& r, const Vector& f)
{
    Vector z(f.size());
    for (Eigen::Index i = 0; i < f.size(); ++i) {
        double sum = f(i);
        for (Eigen::Index k = 0; k < i; ++k) {
            sum -= r(k, i) * z(k);
        }
        z(i) = sum / r(i, i);
    }
    return z;
}

// Solve R b = g by back substitution
Vector backward(const Matrix& r, const Vector& g)
{
    const Eigen::Index size = g.size();
    Vector b(size);
    for (Eigen::Index i = size - 1; i >= 0; --i) {
        double sum = g(i);
        for (Eigen::Index k = i + 1; k < size; ++k) {
            sum -= r(i, k) * b(k);
        }
        b(i) = sum / r(i, i);
    }
    return b;
}

// Hold the outcome of one least-squares fit
struct Evaluation {
    bool valid = false;
    std::string problem;
    Vector beta;
    Vector leaveOneOut;
    double press = std::numeric_limits<double>::infinity();
    double rms = 0.0;
};

// Check one coordinate table
int checkPoints(const std::vector<double>& points, int dimension, const char* what)
{
    if (dimension < 1) {
        throw std::runtime_error(std::string(what) + " need at least one coordinate");
    }
    if (points.size() % static_cast<size_t>(dimension) != 0) {
        throw std::runtime_error(std::string(what) + " do not split into rows of "
                                 + std::to_string(dimension) + " coordinates");
    }
    for (size_t k = 0; k < points.size(); ++k) {
        if (!std::isfinite(points[k])) {
            throw std::runtime_error(std::string(what) + " row "
                                     + std::to_string(k / dimension + 1) + " holds a non-finite value");
        }
    }
    return static_cast<int>(points.size() / dimension);
}

// Check one order
void checkOrder(int order)
{
    if (order != 1 && order != 2) {
        throw std::runtime_error("order must be 1 or 2, got " + std::to_string(order));
    }
}

// Raise to a small integer power
double power(double base, int exponent)
{
    double result = 1.0;
    for (int k = 0; k < exponent; ++k) {
        result *= base;
    }
    return result;
}

// Build the model matrix
Matrix modelMatrix(const std::vector<double>& points, int dimension,
                   const std::vector<int>& exponents)
{
    const int rows = static_cast<int>(points.size() / dimension);
    const int terms = static_cast<int>(exponents.size() / dimension);
    Matrix result(rows, terms);
    for (int i = 0; i < rows; ++i) {
        for (int t = 0; t < terms; ++t) {
            double value = 1.0;
            for (int j = 0; j < dimension; ++j) {
                value *= power(points[i * dimension + j], exponents[t * dimension + j]);
            }
            result(i, t) = value;
        }
    }
    return result;
}

// Mark terms that the ridge penalises
std::vector<bool> penalisedTerms(const std::vector<int>& exponents, int dimension)
{
    const int terms = static_cast<int>(exponents.size() / dimension);
    std::vector<bool> result(terms, true);
    for (int t = 0; t < terms; ++t) {
        bool intercept = true;
        for (int j = 0; j < dimension; ++j) {
            intercept = intercept && exponents[t * dimension + j] == 0;
        }
        result[t] = !intercept;
    }
    return result;
}

// Fit one term set and measure PRESS
Evaluation evaluate(const Matrix& model, const Vector& values,
                    const std::vector<bool>& penalised, double ridge)
{
    Evaluation result;
    const Eigen::Index rows = model.rows();
    const Eigen::Index terms = model.cols();

    // Scale the ridge by trace(A'A)/nterms so that lambda is free of the data's units
    const double lambda = ridge * model.squaredNorm() / static_cast<double>(terms);

    // Factorise A stacked on sqrt(lambda P) so that R'R = A'A + lambda P
    Matrix stacked = Matrix::Zero(rows + terms, terms);
    stacked.topRows(rows) = model;
    for (Eigen::Index t = 0; t < terms; ++t) {
        stacked(rows + t, t) = penalised[t] ? std::sqrt(lambda) : 0.0;
    }
    const Factor ridged = factorise(stacked);
    if (ridged.rank < terms) {
        result.problem = "terms are linearly dependent on these points";
        return result;
    }

    // Solve for the coefficients
    Vector projected(terms);
    for (Eigen::Index t = 0; t < terms; ++t) {
        projected(t) = ridged.q.col(t).head(rows).dot(values);
    }
    result.beta = backward(ridged.r, projected);
    Vector residual = values - model * result.beta;

    // Take leverages from the ridge hat matrix and the plain projection
    const Factor plain = factorise(model);
    result.leaveOneOut.resize(rows);
    result.press = 0.0;
    for (Eigen::Index i = 0; i < rows; ++i) {
        const double leverage = ridged.q.row(i).squaredNorm();
        const double projection = plain.q.row(i).squaredNorm();

        // Test the unridged projection as well: where the model interpolates a point,
        // the ridge alone keeps 1 - h_ii about as small as lambda, too close to the limit
        const double margin = 1.0 - std::max(leverage, projection);
        if (margin < leverageLimit) {
            result.problem = "point " + std::to_string(i + 1)
                             + " has leverage 1: the model interpolates it and its leave-one-out residual is undefined";
            return result;
        }
        result.leaveOneOut(i) = residual(i) / (1.0 - leverage);
        result.press += result.leaveOneOut(i) * result.leaveOneOut(i);
    }
    result.rms = std::sqrt(residual.squaredNorm() / static_cast<double>(rows));
    result.valid = true;
    return result;
}

// Copy an evaluation into a fit
SurfaceFit makeFit(const Evaluation& evaluation, int rows, int dimension,
                   const std::vector<int>& exponents)
{
    SurfaceFit fit;
    fit.rows = rows;
    fit.columns = dimension;
    fit.exponentValues = exponents;
    fit.coefficientValues.assign(evaluation.beta.data(),
                                 evaluation.beta.data() + evaluation.beta.size());
    fit.leaveOneOutValues.assign(evaluation.leaveOneOut.data(),
                                 evaluation.leaveOneOut.data() + evaluation.leaveOneOut.size());
    fit.pressValue = evaluation.press;
    fit.rmsValue = evaluation.rms;
    return fit;
}

// Check the data of a fit
int checkFitData(const std::vector<double>& points, int dimension,
                 const std::vector<double>& values, double ridge)
{
    const int rows = checkPoints(points, dimension, "points");
    if (static_cast<size_t>(rows) != values.size()) {
        throw std::runtime_error("points have " + std::to_string(rows) + " rows but there are "
                                 + std::to_string(values.size()) + " values");
    }
    if (rows < 3) {
        throw std::runtime_error("fit needs at least 3 points, got " + std::to_string(rows));
    }
    for (size_t i = 0; i < values.size(); ++i) {
        if (!std::isfinite(values[i])) {
            throw std::runtime_error("value " + std::to_string(i + 1) + " is not finite");
        }
    }
    if (!std::isfinite(ridge) || ridge < 0.0) {
        throw std::runtime_error("ridge must be a finite number >= 0");
    }
    return rows;
}

// Take a subset of exponent vectors
std::vector<int> pickTerms(const std::vector<int>& all, int dimension,
                           const std::vector<int>& chosen)
{
    std::vector<int> result;
    for (int t : chosen) {
        result.insert(result.end(), all.begin() + t * dimension, all.begin() + (t + 1) * dimension);
    }
    return result;
}

// Factorise a design's model rows stacked on sqrt(delta) I, so that R'R = A'A + delta I
Factor factoriseDesign(const Matrix& model, const std::vector<int>& design, double delta)
{
    const Eigen::Index terms = model.cols();
    const Eigen::Index rows = static_cast<Eigen::Index>(design.size());
    Matrix stacked = Matrix::Zero(rows + terms, terms);
    for (Eigen::Index i = 0; i < rows; ++i) {
        stacked.row(i) = model.row(design[i]);
    }
    for (Eigen::Index t = 0; t < terms; ++t) {
        stacked(rows + t, t) = std::sqrt(delta);
    }
    return factorise(stacked);
}

// Check the sign of an I-V region
void checkSign(int sign, bool insideAllowed)
{
    if (sign == 1 || sign == -1 || (insideAllowed && sign == 0)) {
        return;
    }
    throw std::runtime_error("sign must be " + std::string(insideAllowed ? "-1, 0 or +1" : "-1 or +1")
                             + ", got " + std::to_string(sign));
}

// Format a number for a message
std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// Check a term list: whole vectors, no negative exponent, no repeat
void checkTerms(const std::vector<int>& exponents, int dimension, const std::string& what)
{
    if (exponents.empty() || exponents.size() % static_cast<size_t>(dimension) != 0) {
        throw std::runtime_error(what + "s must be exponent vectors of "
                                 + std::to_string(dimension) + " entries each");
    }
    std::set<std::vector<int>> seen;
    for (size_t t = 0; t < exponents.size() / dimension; ++t) {
        std::vector<int> term(exponents.begin() + t * dimension,
                              exponents.begin() + (t + 1) * dimension);
        for (int e : term) {
            if (e < 0) {
                throw std::runtime_error(what + " " + std::to_string(t + 1) + " has a negative exponent");
            }
        }
        if (!seen.insert(term).second) {
            throw std::runtime_error(what + " " + std::to_string(t + 1) + " appears twice");
        }
    }
}

// Select terms greedily by PRESS from candidates whose first is the intercept
SurfaceFit selectTerms(const std::vector<double>& points, int dimension,
                       const std::vector<double>& values, int rows,
                       const std::vector<int>& all, double ridge)
{
    const int candidates = static_cast<int>(all.size() / dimension);
    const Matrix full = modelMatrix(points, dimension, all);
    const std::vector<bool> penalised = penalisedTerms(all, dimension);
    const Vector y = Eigen::Map<const Vector>(values.data(), rows);

    // Start from the intercept
    std::vector<int> chosen{0};
    Evaluation current = evaluate(full.col(0), y, {false}, ridge);
    if (!current.valid) {
        throw std::runtime_error(current.problem);
    }

    // Stop once PRESS is down at rounding and ridge noise; on exact data,
    // terms that fit only that noise would otherwise slip in
    const double centred = (y.array() - y.mean()).matrix().squaredNorm();
    const double noiseFloor = 1e-14 * centred + 1e-28 * y.squaredNorm();

    // Add terms greedily while PRESS falls
    const int maximum = std::min(candidates, rows - 2);
    while (static_cast<int>(chosen.size()) < maximum) {
        int bestTerm = -1;
        Evaluation best;
        for (int t = 0; t < candidates; ++t) {
            if (std::find(chosen.begin(), chosen.end(), t) != chosen.end()) {
                continue;
            }
            std::vector<int> trial = chosen;
            trial.push_back(t);
            Matrix model(rows, static_cast<Eigen::Index>(trial.size()));
            std::vector<bool> trialPenalised;
            for (size_t k = 0; k < trial.size(); ++k) {
                model.col(k) = full.col(trial[k]);
                trialPenalised.push_back(penalised[trial[k]]);
            }
            Evaluation trialFit = evaluate(model, y, trialPenalised, ridge);
            if (trialFit.valid && trialFit.press < best.press) {
                best = trialFit;
                bestTerm = t;
            }
        }
        const double gain = current.press - best.press;
        if (bestTerm < 0 || gain <= 1e-9 * current.press + noiseFloor) {
            break;
        }
        chosen.push_back(bestTerm);
        current = best;
    }

    return makeFit(current, rows, dimension, pickTerms(all, dimension, chosen));
}

}  // namespace

SurfaceFit::SurfaceFit()
    : rows(0), columns(0), pressValue(0.0), rmsValue(0.0)
{
}

std::vector<int> candidateTerms(int dimension, int order)
{
    checkOrder(order);
    if (dimension < 1) {
        throw std::runtime_error("need at least one coordinate");
    }
    std::vector<int> result;
    std::vector<int> term(dimension, 0);

    // Add the intercept
    result.insert(result.end(), term.begin(), term.end());

    // Add linear terms
    for (int j = 0; j < dimension; ++j) {
        term.assign(dimension, 0);
        term[j] = 1;
        result.insert(result.end(), term.begin(), term.end());
    }
    if (order < 2) {
        return result;
    }

    // Add squares
    for (int j = 0; j < dimension; ++j) {
        term.assign(dimension, 0);
        term[j] = 2;
        result.insert(result.end(), term.begin(), term.end());
    }

    // Add cross terms
    for (int j = 0; j < dimension; ++j) {
        for (int k = j + 1; k < dimension; ++k) {
            term.assign(dimension, 0);
            term[j] = 1;
            term[k] = 1;
            result.insert(result.end(), term.begin(), term.end());
        }
    }
    return result;
}

SurfaceFit fitSelect(const std::vector<double>& points, int dimension,
                     const std::vector<double>& values, int order, double ridge)
{
    checkOrder(order);
    checkFitData(points, dimension, values, ridge);
    return fitSelectFrom(points, dimension, values, candidateTerms(dimension, order), ridge);
}

SurfaceFit fitSelectFrom(const std::vector<double>& points, int dimension,
                         const std::vector<double>& values,
                         const std::vector<int>& exponents, double ridge)
{
    const int rows = checkFitData(points, dimension, values, ridge);
    checkTerms(exponents, dimension, "candidate");

    // Refuse a list that does not start from the intercept
    for (int j = 0; j < dimension; ++j) {
        if (exponents[j] != 0) {
            throw std::runtime_error("candidate 1 must be the intercept, all exponents 0");
        }
    }
    return selectTerms(points, dimension, values, rows, exponents, ridge);
}

SurfaceFit fitTerms(const std::vector<double>& points, int dimension,
                    const std::vector<double>& values,
                    const std::vector<int>& exponents, double ridge)
{
    const int rows = checkFitData(points, dimension, values, ridge);

    checkTerms(exponents, dimension, "term");

    // Fit the given terms
    const Vector y = Eigen::Map<const Vector>(values.data(), rows);
    Evaluation evaluation = evaluate(modelMatrix(points, dimension, exponents), y,
                                     penalisedTerms(exponents, dimension), ridge);
    if (!evaluation.valid) {
        throw std::runtime_error(evaluation.problem);
    }
    return makeFit(evaluation, rows, dimension, exponents);
}

double predict(const std::vector<int>& exponents,
               const std::vector<double>& coefficients,
               const std::vector<double>& point)
{
    const size_t dimension = point.size();
    if (dimension == 0 || exponents.size() != coefficients.size() * dimension) {
        throw std::runtime_error("model has " + std::to_string(coefficients.size())
                                 + " coefficients and " + std::to_string(exponents.size())
                                 + " exponents, which does not fit a point of "
                                 + std::to_string(dimension) + " coordinates");
    }
    for (double x : point) {
        if (!std::isfinite(x)) {
            throw std::runtime_error("point holds a non-finite value");
        }
    }

    // Sum the terms
    double sum = 0.0;
    for (size_t t = 0; t < coefficients.size(); ++t) {
        double value = coefficients[t];
        for (size_t j = 0; j < dimension; ++j) {
            const int e = exponents[t * dimension + j];
            if (e < 0) {
                throw std::runtime_error("model has a negative exponent");
            }
            value *= power(point[j], e);
        }
        sum += value;
    }
    return sum;
}

std::vector<int> dOptimal(const std::vector<double>& candidates, int dimension,
                          int count, long long seed, int order)
{
    const int available = checkPoints(candidates, dimension, "candidates");
    const std::vector<int> terms = candidateTerms(dimension, order);
    const int termTotal = static_cast<int>(terms.size() / dimension);
    if (count < termTotal) {
        throw std::runtime_error("count " + std::to_string(count) + " is below the "
                                 + std::to_string(termTotal) + " terms of an order-"
                                 + std::to_string(order) + " model");
    }
    if (count > available) {
        throw std::runtime_error("count " + std::to_string(count) + " exceeds the "
                                 + std::to_string(available) + " candidates");
    }
    const Matrix model = modelMatrix(candidates, dimension, terms);

    // Draw the starting subset by a partial Fisher-Yates shuffle
    std::mt19937_64 engine(static_cast<std::uint64_t>(seed));
    std::vector<int> shuffled(available);
    for (int i = 0; i < available; ++i) {
        shuffled[i] = i;
    }
    for (int i = 0; i < count; ++i) {
        const int pick = i + static_cast<int>(engine() % static_cast<std::uint64_t>(available - i));
        std::swap(shuffled[i], shuffled[pick]);
    }
    std::vector<int> design(shuffled.begin(), shuffled.begin() + count);
    std::vector<bool> inDesign(available, false);
    for (int i : design) {
        inDesign[i] = true;
    }

    // Regularise by a tiny multiple of one average row so that a singular start can still improve
    const double delta = 1e-10 * model.squaredNorm() / static_cast<double>(available);

    // Exchange points while some swap raises log det
    Matrix whitened(model.cols(), available);
    bool stale = true;
    for (int pass = 0; pass < exchangePasses; ++pass) {
        bool improved = false;
        for (int p = 0; p < count; ++p) {

            // Whiten every candidate row, z = R^-T f, so that f' M^-1 g = z_f' z_g
            if (stale) {
                const Factor factor = factoriseDesign(model, design, delta);
                if (factor.rank < model.cols()) {
                    throw std::runtime_error("candidates are degenerate: information matrix is singular");
                }
                for (int j = 0; j < available; ++j) {
                    whitened.col(j) = forward(factor.r, model.row(j).transpose());
                }
                stale = false;
            }

            // Find the swap with the largest Fedorov determinant ratio
            const int out = design[p];
            const double leaving = whitened.col(out).squaredNorm();
            int bestIn = -1;
            double bestGain = exchangeGain;
            for (int j = 0; j < available; ++j) {
                if (inDesign[j]) {
                    continue;
                }
                const double entering = whitened.col(j).squaredNorm();
                const double cross = whitened.col(out).dot(whitened.col(j));
                const double ratio = (1.0 + entering) * (1.0 - leaving) + cross * cross;
                if (ratio > 0.0 && std::log(ratio) > bestGain) {
                    bestGain = std::log(ratio);
                    bestIn = j;
                }
            }

            // Apply it
            if (bestIn >= 0) {
                inDesign[out] = false;
                inDesign[bestIn] = true;
                design[p] = bestIn;
                improved = true;
                stale = true;
            }
        }
        if (!improved) {
            break;
        }
    }

    // Check that the design supports every term
    if (!std::isfinite(logDet(candidates, dimension, design, order))) {
        throw std::runtime_error("candidates do not support all " + std::to_string(termTotal)
                                 + " terms of an order-" + std::to_string(order) + " model");
    }
    std::sort(design.begin(), design.end());
    return design;
}

double logDet(const std::vector<double>& candidates, int dimension,
              const std::vector<int>& rows, int order)
{
    const int available = checkPoints(candidates, dimension, "candidates");
    for (int i : rows) {
        if (i < 0 || i >= available) {
            throw std::runtime_error("row index " + std::to_string(i) + " is outside 0.."
                                     + std::to_string(available - 1));
        }
    }
    const Matrix model = modelMatrix(candidates, dimension, candidateTerms(dimension, order));

    // Sum log pivots of R, treating a dependent column as -Inf
    std::vector<int> design(rows.begin(), rows.end());
    const Factor factor = factoriseDesign(model, design, 0.0);
    if (factor.rank < model.cols()) {
        return -std::numeric_limits<double>::infinity();
    }
    double sum = 0.0;
    for (Eigen::Index k = 0; k < model.cols(); ++k) {
        sum += 2.0 * std::log(factor.r(k, k));
    }
    return sum;
}

int ivSign(const std::string& table, double voltage, double vddioLow)
{
    if (!std::isfinite(voltage)) {
        throw std::runtime_error("I-V voltage is not finite");
    }
    if (!std::isfinite(vddioLow) || vddioLow <= 0.0) {
        throw std::runtime_error("lowest VDDIO must be a finite voltage above 0, got " + number(vddioLow));
    }

    // Take the sign that PAD below VSSIO gives the table's current
    int below = 0;
    if (table == "pulldown" || table == "gnd_clamp") {
        below = -1;
    } else if (table == "pullup" || table == "power_clamp") {
        below = 1;
    } else {
        throw std::runtime_error("I-V table \"" + table
                                 + "\" is not one of pulldown, gnd_clamp, pullup, power_clamp");
    }

    // Place the voltage against the rails of the lowest VDDIO
    if (voltage < 0.0) {
        return below;
    }
    if (voltage > vddioLow) {
        return -below;
    }
    return 0;
}

double ivTransform(double current, int sign)
{
    checkSign(sign, false);
    if (!std::isfinite(current)) {
        throw std::runtime_error("current is not finite");
    }
    const double along = sign * current;
    if (along < -signTolerance) {
        throw std::runtime_error("current " + number(current) + " A is against its region's sign ("
                                 + (sign > 0 ? "+1" : "-1") + ") by more than 0.1 mA");
    }
    return std::log(std::max(along, 0.0) + currentOffset);
}

double ivInverse(double value, int sign)
{
    checkSign(sign, false);
    if (!std::isfinite(value)) {
        throw std::runtime_error("fitted value is not finite");
    }
    // Give zero where the difference is below the rounding of exp near the
    // offset (1 uA times the double's epsilon is 2.2e-22 A), so that a
    // current that the log form holds at its floor is not written as noise
    double current = std::exp(value) - currentOffset;
    if (std::fabs(current) < 1e-18) {
        return 0.0;
    }
    return sign * current;
}

namespace {

// Transform every current, naming the row that fails
std::vector<double> transformCurrents(const std::vector<double>& currents, int sign)
{
    std::vector<double> values(currents.size());
    for (size_t i = 0; i < currents.size(); ++i) {
        try {
            values[i] = ivTransform(currents[i], sign);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error("row " + std::to_string(i + 1) + ": " + error.what());
        }
    }
    return values;
}

}  // namespace

SurfaceFit fitCurrent(const std::vector<double>& points, int dimension,
                      const std::vector<double>& currents, int sign, int order, double ridge)
{
    checkSign(sign, true);
    if (sign == 0) {
        return fitSelect(points, dimension, currents, order, ridge);
    }
    return fitSelect(points, dimension, transformCurrents(currents, sign), order, ridge);
}

SurfaceFit fitCurrentFrom(const std::vector<double>& points, int dimension,
                          const std::vector<double>& currents, int sign,
                          const std::vector<int>& exponents, double ridge)
{
    checkSign(sign, true);
    if (sign == 0) {
        return fitSelectFrom(points, dimension, currents, exponents, ridge);
    }
    return fitSelectFrom(points, dimension, transformCurrents(currents, sign), exponents, ridge);
}

double predictCurrent(const std::vector<int>& exponents,
                      const std::vector<double>& coefficients,
                      const std::vector<double>& point, int sign)
{
    checkSign(sign, true);
    const double value = predict(exponents, coefficients, point);
    return sign == 0 ? value : ivInverse(value, sign);
}

std::vector<double> currentErrors(const std::vector<double>& currents,
                                  const std::vector<double>& leaveOneOut, int sign)
{
    checkSign(sign, true);
    if (currents.size() != leaveOneOut.size()) {
        throw std::runtime_error("there are " + std::to_string(currents.size()) + " currents but "
                                 + std::to_string(leaveOneOut.size()) + " leave-one-out residuals");
    }

    // Take the current less its prediction from the other rows
    std::vector<double> result(currents.size());
    for (size_t i = 0; i < currents.size(); ++i) {
        if (!std::isfinite(currents[i]) || !std::isfinite(leaveOneOut[i])) {
            throw std::runtime_error("row " + std::to_string(i + 1) + " holds a non-finite value");
        }
        if (sign == 0) {
            result[i] = leaveOneOut[i];
        } else {
            const double value = ivTransform(currents[i], sign);
            result[i] = currents[i] - ivInverse(value - leaveOneOut[i], sign);
        }
    }
    return result;
}

}  // namespace ucpadmod
