"""Design relations of the Widlar-Widlar total-current core.

Names and equation numbers follow Chapter 4 of "The design of reference current
sources for CMOS integrated circuits" (Mihaescu). Temperature coefficients are
relative: k_v = dv/(v dT), and the second-order k_vv = dk_v/dT.
"""

import math


class DesignRefused(ValueError):
    pass


def x_term(m, a1, a5, a2):
    """(4.8)"""
    return 1 / math.sqrt(a1) + 1 / math.sqrt(a5) - math.sqrt(m / a2)


def lower_loop(It, m, mu_n_cox, a1, a5, a2, VTn, R1):
    """Residual of the lower-loop relation (4.4), in volts."""
    x = x_term(m, a1, a5, a2)
    return math.sqrt(2 * It / ((1 + m) * mu_n_cox)) * x + VTn - m / (1 + m) * R1 * It


def y_z(m, x, a2):
    """(4.12)"""
    root = math.sqrt(m / a2) / x
    return m / (1 + m) + root, (2 + m) / (1 + m) + root


def u_w(m, x, a2):
    """(4.19)"""
    common = m / (2 * x * x * a2) + math.sqrt(m / a2) / (2 * x)
    return m / (1 + m) ** 2 + common, -m / (1 + m) ** 2 + common


def check_upper(sigma, m):
    """(4.27): the upper Widlar needs sigma*m > 1 for a positive R3."""
    if sigma * m <= 1:
        raise DesignRefused(f"sigma*m = {sigma * m:.3g} <= 1 gives no positive R3")


def r3_upper(sigma, m, I1, beta_p, a3):
    """R3 from the upper-mirror relation (4.26), beta_p as in I = beta_p*a*Vov^2."""
    check_upper(sigma, m)
    return (math.sqrt(sigma * m) - 1) / math.sqrt(I1 * beta_p * a3)


def _upper_fraction(sigma, m):
    root = math.sqrt(sigma * m)
    return (root - 1) / (root + (root - 1) * m / (1 + m)), root


def k_m(sigma, m, k_mup, k_R3):
    """(4.35): first-order coefficient of the branch ratio m at constant It."""
    check_upper(sigma, m)
    fraction, _ = _upper_fraction(sigma, m)
    return fraction * (k_mup + 2 * k_R3)


def k_mm(sigma, m, k_mup, k_R3, k_mupmup, k_R3R3):
    """(4.36): second-order coefficient of m."""
    check_upper(sigma, m)
    fraction, root = _upper_fraction(sigma, m)
    denominator = root + (root - 1) * m / (1 + m)
    first = (root - 1) * (0.5 * root - (root - 1) ** 2 * m / (1 + m) ** 2) / denominator ** 3
    return first * (k_mup + 2 * k_R3) ** 2 + fraction * (k_mupmup + 2 * k_R3R3)


def r1_first_order(m, It, VTn, x, a2, k_mun, k_VTn, k_R1, k_m_value):
    """R1 from the first-order condition k_It = 0 (4.13)."""
    y, z = y_z(m, x, a2)
    numerator = k_mun + 2 * k_VTn + y * k_m_value
    denominator = k_mun + 2 * k_R1 + z * k_m_value
    return (1 + m) / m * VTn / It * numerator / denominator


def first_order_factors(m, x, a2, k_mun, k_VTn, k_R1, k_m_value):
    """Upper and lower factors A and B of the first-order condition (4.13), D/VTn = A/B."""
    y, z = y_z(m, x, a2)
    return k_mun + 2 * k_VTn + y * k_m_value, k_mun + 2 * k_R1 + z * k_m_value


def second_order(m, x, a2, k_mun, k_munmun, k_VTn, kk_VTn, k_R1, kk_R1, k_m_value, k_mm_value):
    """Residual of the second-order condition (4.22), completed; zero for k_ItIt = 0.

    The thesis takes VTn and R1 without a second-order coefficient. With them the
    condition gains +2 kk_VTn on the upper side and -(A/B) 2 kk_R1 from the lower.
    """
    y, z = y_z(m, x, a2)
    u, w = u_w(m, x, a2)
    top, bottom = first_order_factors(m, x, a2, k_mun, k_VTn, k_R1, k_m_value)
    return (top * k_VTn + k_munmun + 2 * kk_VTn + u * k_m_value ** 2 + y * k_mm_value
            - top / bottom * (bottom * k_m_value / (1 + m) + k_munmun + 2 * kk_R1
                              + w * k_m_value ** 2 + z * k_mm_value + bottom * k_R1))


def k_itit(residual, top, bottom):
    """Curvature dk_It/dT left where k_It = 0: the residual of (4.22) scaled by B/(A + B).

    From (4.4), k_It (D + VTn) = VTn A - D B, and the residual is d(VTn A - D B)/dT over VTn.
    """
    return residual * bottom / (top + bottom)

