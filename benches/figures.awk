function number(text) {
    return text ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/
}
# one unit in the last printed digit
function ulp(text,   mantissa, exponent, decimals) {
    mantissa = text
    exponent = 0
    if (match(text, /[eE]/)) {
        mantissa = substr(text, 1, RSTART - 1)
        exponent = substr(text, RSTART + 1) + 0
    }
    decimals = index(mantissa, ".") ? length(mantissa) - index(mantissa, ".") : 0
    return 10 ^ (exponent - decimals)
}
function magnitude(x) { return x < 0 ? -x : x }
